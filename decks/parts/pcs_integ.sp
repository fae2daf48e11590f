Fq${x}_${pin} 0 nq${x}_${pin} vn${x}i_${pin} 1
Cq${x}_${pin} nq${x}_${pin} 0 ${cq}
Rq${x}_${pin} nq${x}_${pin} 0 ${rq}
