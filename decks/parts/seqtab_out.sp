Vamm_${out} nq_${out} ${node} 0
Cl_${out} ${node} 0 1e-15
