    let tq = const.ts${m}[k]
    meas tran q${m}_${out} find v(${node}) at=$$&tq
    let tq = const.tc${m}[k]
    meas tran c${m}_${out} find v(${node}) at=$$&tq
