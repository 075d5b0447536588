current signs of the kit devices: one pass device, one clamp NMOS, one parasitic PNP
.lib KIT tt
* pass device: source (coil end) at 4.5 V, drain (VOUT) through the ammeter vd, well at 5 V
vs s 0 4.5
vdd dd 0 4.0
vd dd d 0
vg g 0 2.5
vb b 0 5.0
xmp d g s b sky130_fd_pr__pfet_g5v0d10v5 w=480 l=0.5 nf=48
* clamp NMOS: drain through the ammeter vnd
vn nd 0 2.0
vnd nd ndd 0
vng ng 0 2.0
xmn ndd ng 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
* PNP: emitter (a pass device's p+) at 0.7 V over the base (the well), collector (substrate) at 0 through vc
ve e 0 3.7
vbase bq 0 3.0
vc cq 0 0
xq cq bq e sky130_fd_pr__pnp_05v5_W3p40L3p40
.control
foreach vdv 4.0 4.6
  alter vdd dc = $vdv
  op
  echo "pmos vd=$vdv ammeter=$&i(vd) id=$&@m.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]"
end
foreach vnv 2.0 -0.2
  alter vn dc = $vnv
  op
  echo "nmos vd=$vnv ammeter=$&i(vnd) id=$&@m.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]"
end
op
echo "pnp ammeter=$&i(vc) ic=$&@q.xq.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]"
.endc
.end
