* the PWL ends at the ramp (it holds a1 after): a breakpoint at tstop stopped a tran with 'timestep too small'
      let a0 = const.lv0_${pin}[k]
      let a1 = const.lv1_${pin}[k]
      alter @V${name}[pwl] = [ 0 $$&a0 $$&t0 $$&a0 $$&t1 $$&a1 ]
