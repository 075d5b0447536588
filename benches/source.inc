* The bench's source and load, the same in every bench.
* coil: an EMF of differential peak v(ENV) (a bench node, volts) at 13.56 MHz in series with
* 2 x 4.7 uH, 2 x 20 ohm (the coil's Q of 20) and 2 x 29.4 pF (the off-chip series tuning,
* 14.7 pF in all), floating, with 1 Gohm to GND for the solver. Zero-volt sources VP1 and VP2
* measure the current into each coil terminal.
.subckt coil AC1 AC2 ENV GND
bemf e1 e2 v = v(ENV) * sin(2 * pi * 13.56e6 * time)
rflo e2 GND 1g
l1 e1 n1 4.7u
r1 n1 t1 20
c1 t1 p1 29.4p
vp1 p1 AC1 0
l2 e2 n2 4.7u
r2 n2 t2 20
c2 t2 p2 29.4p
vp2 p2 AC2 0
.ends coil

* output: 100 nF with 0.1 ohm ESR; VSNS is the Kelvin tap at the capacitor.
.subckt outcap VOUT GND
cout VOUT esr 100n
resr esr GND 0.1
.ends outcap
