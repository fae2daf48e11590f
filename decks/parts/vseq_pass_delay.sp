      let ok = 0
      let dl = 0
      meas tran qe find v(${out}) at=$$&tse
      if abs(qe - qx) < ${band} * vsup
        meas tran tco when v(${out})=$$&vo cross=LAST
        let dl = tco - tr0 - dmul * x
        let ok = 1
        if (st > 0.5) & (dl > lim)
          let ok = 0
        end
      end
