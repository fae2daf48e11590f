  if pw_${pin}[${b_t}] < pw_${pin}[${a_e}]
    let tk = pw_${pin}[${a_e}]
    let k1 = (pw_${pin}[${a_l}] - pw_${pin}[${a_b}]) / (pw_${pin}[${a_e}] - pw_${pin}[${a_t}])
    let k2 = (pw_${pin}[${b_l}] - pw_${pin}[${b_b}]) / (pw_${pin}[${b_e}] - pw_${pin}[${b_t}])
    let pw_${pin}[${a_l}] = pw_${pin}[${a_b}] + k1 * (pw_${pin}[${b_t}] - pw_${pin}[${a_t}])
    let pw_${pin}[${a_e}] = pw_${pin}[${b_t}]
    let vk = pw_${pin}[${b_b}] + k2 * (tk - pw_${pin}[${b_t}])
    let pw_${pin}[${b_t}] = tk
    let pw_${pin}[${b_b}] = vk
  end
