.subckt ${cell} ${ports}
Xmagic ${conn} ${inner}
.ends
