* Lines every bench's .control block runs after `run` (include them there; prerun.inc must have
* run before it): the run's length and time points, the terminal stress over every MOS
* (vmos_max_v), the coil ends' extremes and the well's peak, the charge into the substrate over
* the run (qsub_nc: the parasitic PNPs' collectors, R6).
let sim_us = time[length(time) - 1] * 1e6
let tran_points = length(time)
echo "sim_us = $&sim_us"
echo "tran_points = $&tran_points"
meas tran vac1_min min v(ac1)
meas tran vac2_min min v(ac2)
meas tran vac1_max max v(ac1)
meas tran vac2_max max v(ac2)
meas tran vb_max_v max v(xdut.xana.vb)
compose vac_mins values vac1_min vac2_min
let vac_min = vecmin(vac_mins)
echo "vac_min_v = $&vac_min"
let isub_all = -(@q.xdut.xana.xqac1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xana.xqac2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xana.xqout.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xana.xqaw1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xana.xqaw2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic])
meas tran qsub_c integ isub_all
let qsub_nc = qsub_c * 1e9
echo "qsub_nc = $&qsub_nc"
source stress.ctl
