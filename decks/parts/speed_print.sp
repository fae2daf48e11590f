  echo "sw_${out} = $$&sw_${out}"
  echo "d_${out} = $$&d_${out}"
  echo "s_${out} = $$&s_${out}"
  echo "yf_${out} = $$&yf_${out}"
  echo "yt_${out} = $$&yt_${out}"
