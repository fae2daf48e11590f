  let gq = const.jv_gd[j]
  let gp = 4 * gq
  let gs = const.jv_g0[j]
  alter @vgd[pulse] = [ 0 1 $$&gs $$&gq $$&gq $$&gq $$&gp ]
