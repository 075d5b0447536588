* Lines every bench's .control block runs before its analysis (include them there, after
* `set projroot = "$ROOT"`): the flattened netlist, the stress scripts (benches/post/stress.py),
* and the saves that every bench reads: the coil ends and their currents, the output, PG, EN,
* the load setting, the well and the gate. A deck adds `save` lines for what else it reads, then
* `source run.ctl`, which saves every MOS terminal node and runs the deck's .tran.
listing e > expanded.lst
shell python3 $projroot/benches/post/stress.py expanded.lst stress.ctl run.ctl
save v(ac1) v(ac2) v(vout) v(pg) v(iset) v(en) i(v.xsrc.vp1) i(v.xsrc.vp2) i(vsns)
save v(xdut.xana.vb) v(xdut.xana.vg)
