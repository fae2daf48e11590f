    let v = const.pa_${node}[ic] + lam * (const.pz_${node}[ic] - const.pa_${node}[ic]) - ${voff}
    alter vq_${node} dc = $$&v
