current into the shared gate from its pull-ups: one native follower, one PMOS from the well
* Each device drives its own gate node (vgn, vgp) against a current source, the only other
* element on the node, so the device's current is the source's, in value and direction. Forward:
* the node sits under the supply (vbn, vbp) and the source draws from it; reverse: the supply is
* lowered under the node and the source pushes into it.
.lib KIT tt
* native follower as in erramp (MNF): drain on the well, gate XH, source on the gate node, body GND
vbn bn 0 5.0
vxh xh 0 4.5
xmnf bn xh vgn 0 sky130_fd_pr__nfet_05v0_nvt w=2 l=1
iln vgn 0 3u
* PMOS pull-up as in erramp (MPU): source and well on the well rail, drain on the gate node
vbp bp 0 5.0
vgb gb 0 3.0
xmpu vgp gb bp bp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
ilp vgp 0 4u
.control
set num_threads=1
* forward: 3 uA from the follower and 4 uA from the PMOS into their nodes
op
echo "nvt case=forward vb=$&v(bn) vg=$&v(vgn) id=$&@m.xmnf.msky130_fd_pr__nfet_05v0_nvt[id] known=3e-6"
echo "pmos case=forward vb=$&v(bp) vg=$&v(vgp) id=$&@m.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id] known=4e-6"
* reverse: the well rail 3.0 V (follower) and 4.0 V (PMOS, gate at 0 V); 2 uA and 1 uA pushed
* into the nodes, out through the devices
alter vbn dc = 3.0
alter iln dc = -2u
alter vbp dc = 4.0
alter vgb dc = 0
alter ilp dc = -1u
op
echo "nvt case=reverse vb=$&v(bn) vg=$&v(vgn) id=$&@m.xmnf.msky130_fd_pr__nfet_05v0_nvt[id] known=-2e-6"
echo "pmos case=reverse vb=$&v(bp) vg=$&v(vgp) id=$&@m.xmpu.msky130_fd_pr__pfet_g5v0d10v5[id] known=-1e-6"
.endc
.end
