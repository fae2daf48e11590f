      if sw_${out} > 0.5
        let yend = v(${node})[length(v(${node})) - 1]
        if abs(yend - yt_${out}) > ${done_frac} * abs(yt_${out} - yf_${out})
          let done = 0
        end
      end
