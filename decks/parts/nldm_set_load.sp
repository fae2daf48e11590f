      let c = const.so_${pin}[k] * const.cl[il] + (1 - const.so_${pin}[k]) * cmin
      alter C${name} $$&c
