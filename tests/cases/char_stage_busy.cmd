*ng_script
alter vclk pwl = [ 0 0 1e-9 1.8 ]
tran 1e-12 2e-9
meas tran m_setup_rise_i0_j0_r4_v find v(q) at=1.5e-9
echo bisect_4_end
