V${name} ${node} ${node}_m pwl(0 0 1 0)
* 1 mOhm between the stacked sources: ngspice stopped a tran with "timestep too small" at a data
* edge inside the clock's ramp while two voltage sources were stacked directly (measured)
R${name}_m ${node}_m ${ref} 1e-3
