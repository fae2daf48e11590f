  echo "sw_${out} = $$&sw_${out}"
  echo "yf_${out} = $$&yf_${out}"
  echo "yt_${out} = $$&yt_${out}"
  echo "yq_${out} = $$&yq_${out}"
