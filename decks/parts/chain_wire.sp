R${net} ${drv} ${load} ${r_ohm}
C${net}_d ${drv} 0 ${c_half_F}
C${net}_l ${load} 0 ${c_half_F}
