* Lines every bench's .control block runs before its analysis (include them there, after
* `set projroot = "$ROOT"`): the flattened netlist, the stress scripts (benches/post/stress.py),
* and the saves that every bench reads: the coil ends and their currents, the output, PG, EN,
* the load setting, the well and the gate, the parasitic PNPs' collector currents and the pass
* devices' drain currents. A deck adds `save` lines for what else it reads, then
* `source run.ctl`, which saves every MOS terminal node and runs the deck's .tran.
listing e > expanded.lst
shell python3 $projroot/benches/post/stress.py expanded.lst stress.ctl run.ctl
save v(ac1) v(ac2) v(vout) v(pg) v(iset) v(en) i(v.xsrc.vp1) i(v.xsrc.vp2) i(vsns) i(vpin)
save v(xdut.xana.vb) v(xdut.xana.vg)
save @q.xdut.xana.xqac1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
save @q.xdut.xana.xqac2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
save @q.xdut.xana.xqout.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
save @q.xdut.xana.xqaw1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
save @q.xdut.xana.xqaw2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
save @m.xdut.xana.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xana.xcore.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
