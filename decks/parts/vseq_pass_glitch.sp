      let ok = 0
      let dl = 0
      let q0 = v(${out})[0]
      meas tran qmx max v(${out}) from=0 to=$$&tse
      meas tran qmn min v(${out}) from=0 to=$$&tse
      if (qmx - q0 <= ${glitch} * vsup) & (q0 - qmn <= ${glitch} * vsup)
        let ok = 1
      end
