* Lines every bench's .control block runs after `run` (include them there; prerun.inc must have
* run before it): the run's length and time points, the terminal stress over every MOS
* (vmos_max_v), the coil ends' extremes and the well's peak, the charge into the substrate over
* the run (qsub_nc: the parasitic PNPs' collectors, R6), and the largest momentary reverse current
* of a pass device (irev_pk_ma: current from VOUT back into a coil end; the kit PMOS's @m[id] is
* positive when current leaves the drain, so reverse is id < 0; R3).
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
let idrev = -@m.xdut.xana.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let idrev2 = -@m.xdut.xana.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
let irpk1 = vecmax(idrev)
let irpk2 = vecmax(idrev2)
compose irpk values irpk1 irpk2
let irev_pk = vecmax(irpk) * 1e3
echo "irev_pk_ma = $&irev_pk"
source stress.ctl
