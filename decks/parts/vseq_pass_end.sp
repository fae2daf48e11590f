      let ok = 0
      let dl = 0
      meas tran qe find v(${out}) at=$$&tse
      if abs(qe - qx) < ${band} * vsup
        let ok = 1
      end
