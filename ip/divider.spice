* divider: sense divider for the error amplifier and the power-good window
*
* FB  = VSNS*1.2/3.3   = VSNS*84/231     (VREF at 3.3 V out)
* PGH = VSNS*1.2/3.465 = VSNS*80/231     (window high edge, +5%)
* PGL = VSNS*1.2/2.97  = VSNS*93.333/231 (window low edge, -10%)
*
* One unit resistor throughout: res_high_po w=1.41 l=11, about 2.81 kohm (body and head)
* at tt 27 C. Every segment is a whole number of units, and the one-third units are three
* units in parallel, so each tap ratio is set by unit counts alone: head resistance, sheet
* resistance, its corner and its temperature coefficient cancel. 231 units in all, about
* 650 kohm: 5.1 uA at 3.3 V (tt 27 C; 5.3 uA ss -40 C, 4.8 uA ff 125 C).
* Unit body area 15.5 um2 (2.06%/sqrt(w*l) body mismatch, 0.52% a unit, plus the head's);
* the total body area sets the ratio spread, not the unit count.
* Bottom to top: MSW | 80 units to PGH | 4 units to FB | 9 1/3 units to PGL | 137 2/3 units
* to VSNS. Power-down: DIV_EN low opens MSW; the taps then float up to VSNS.
* Schematic figures at 3.3 V: FB ratio +0.026% from 1.2/3.3 at tt 27 C (the switch's drop),
* +0.027% at ss -40 C and at ff 125 C; 0.054% one-sigma over 10 mismatch samples (tt_mm).
* Power-down current 10 nA at ff 125 C.
*
.subckt divider VSNS FB PGL PGH DIV_EN GND
* power-down switch: 1.8 V logic gate on a 5 V device (its drain goes to VSNS when open).
* W=40 L=0.5: Ron about 95 ohm at tt 27 C (95 ohm against 236 kohm under FB moves the FB ratio
* by about +0.026%); off leakage about 10 nA at ff 125 C with 3.3 V across it.
XMSW NS DIV_EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* NS to PGH: 80 units
XRa001 NS a1 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa002 a1 a2 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa003 a2 a3 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa004 a3 a4 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa005 a4 a5 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa006 a5 a6 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa007 a6 a7 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa008 a7 a8 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa009 a8 a9 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa010 a9 a10 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa011 a10 a11 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa012 a11 a12 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa013 a12 a13 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa014 a13 a14 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa015 a14 a15 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa016 a15 a16 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa017 a16 a17 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa018 a17 a18 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa019 a18 a19 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa020 a19 a20 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa021 a20 a21 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa022 a21 a22 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa023 a22 a23 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa024 a23 a24 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa025 a24 a25 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa026 a25 a26 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa027 a26 a27 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa028 a27 a28 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa029 a28 a29 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa030 a29 a30 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa031 a30 a31 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa032 a31 a32 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa033 a32 a33 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa034 a33 a34 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa035 a34 a35 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa036 a35 a36 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa037 a36 a37 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa038 a37 a38 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa039 a38 a39 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa040 a39 a40 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa041 a40 a41 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa042 a41 a42 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa043 a42 a43 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa044 a43 a44 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa045 a44 a45 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa046 a45 a46 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa047 a46 a47 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa048 a47 a48 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa049 a48 a49 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa050 a49 a50 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa051 a50 a51 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa052 a51 a52 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa053 a52 a53 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa054 a53 a54 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa055 a54 a55 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa056 a55 a56 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa057 a56 a57 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa058 a57 a58 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa059 a58 a59 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa060 a59 a60 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa061 a60 a61 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa062 a61 a62 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa063 a62 a63 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa064 a63 a64 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa065 a64 a65 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa066 a65 a66 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa067 a66 a67 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa068 a67 a68 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa069 a68 a69 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa070 a69 a70 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa071 a70 a71 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa072 a71 a72 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa073 a72 a73 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa074 a73 a74 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa075 a74 a75 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa076 a75 a76 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa077 a76 a77 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa078 a77 a78 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa079 a78 a79 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRa080 a79 PGH GND sky130_fd_pr__res_high_po w=1.41 l=11
* PGH to FB: 4 units
XRb001 PGH b1 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRb002 b1 b2 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRb003 b2 b3 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRb004 b3 FB GND sky130_fd_pr__res_high_po w=1.41 l=11
* FB to PGL: 9 units and one third (three units in parallel)
XRc001 FB c1 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRc002 c1 c2 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRc003 c2 c3 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRc004 c3 c4 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRc005 c4 c5 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRc006 c5 c6 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRc007 c6 c7 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRc008 c7 c8 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRc009 c8 C9 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRct1 C9 PGL GND sky130_fd_pr__res_high_po w=1.41 l=11
XRct2 C9 PGL GND sky130_fd_pr__res_high_po w=1.41 l=11
XRct3 C9 PGL GND sky130_fd_pr__res_high_po w=1.41 l=11
* PGL to VSNS: 137 units and two thirds (two groups of three units in parallel)
XRd001 PGL d1 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd002 d1 d2 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd003 d2 d3 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd004 d3 d4 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd005 d4 d5 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd006 d5 d6 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd007 d6 d7 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd008 d7 d8 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd009 d8 d9 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd010 d9 d10 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd011 d10 d11 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd012 d11 d12 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd013 d12 d13 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd014 d13 d14 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd015 d14 d15 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd016 d15 d16 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd017 d16 d17 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd018 d17 d18 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd019 d18 d19 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd020 d19 d20 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd021 d20 d21 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd022 d21 d22 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd023 d22 d23 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd024 d23 d24 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd025 d24 d25 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd026 d25 d26 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd027 d26 d27 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd028 d27 d28 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd029 d28 d29 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd030 d29 d30 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd031 d30 d31 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd032 d31 d32 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd033 d32 d33 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd034 d33 d34 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd035 d34 d35 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd036 d35 d36 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd037 d36 d37 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd038 d37 d38 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd039 d38 d39 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd040 d39 d40 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd041 d40 d41 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd042 d41 d42 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd043 d42 d43 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd044 d43 d44 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd045 d44 d45 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd046 d45 d46 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd047 d46 d47 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd048 d47 d48 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd049 d48 d49 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd050 d49 d50 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd051 d50 d51 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd052 d51 d52 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd053 d52 d53 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd054 d53 d54 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd055 d54 d55 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd056 d55 d56 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd057 d56 d57 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd058 d57 d58 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd059 d58 d59 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd060 d59 d60 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd061 d60 d61 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd062 d61 d62 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd063 d62 d63 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd064 d63 d64 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd065 d64 d65 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd066 d65 d66 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd067 d66 d67 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd068 d67 d68 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd069 d68 d69 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd070 d69 d70 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd071 d70 d71 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd072 d71 d72 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd073 d72 d73 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd074 d73 d74 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd075 d74 d75 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd076 d75 d76 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd077 d76 d77 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd078 d77 d78 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd079 d78 d79 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd080 d79 d80 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd081 d80 d81 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd082 d81 d82 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd083 d82 d83 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd084 d83 d84 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd085 d84 d85 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd086 d85 d86 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd087 d86 d87 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd088 d87 d88 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd089 d88 d89 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd090 d89 d90 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd091 d90 d91 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd092 d91 d92 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd093 d92 d93 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd094 d93 d94 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd095 d94 d95 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd096 d95 d96 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd097 d96 d97 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd098 d97 d98 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd099 d98 d99 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd100 d99 d100 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd101 d100 d101 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd102 d101 d102 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd103 d102 d103 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd104 d103 d104 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd105 d104 d105 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd106 d105 d106 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd107 d106 d107 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd108 d107 d108 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd109 d108 d109 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd110 d109 d110 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd111 d110 d111 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd112 d111 d112 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd113 d112 d113 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd114 d113 d114 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd115 d114 d115 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd116 d115 d116 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd117 d116 d117 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd118 d117 d118 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd119 d118 d119 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd120 d119 d120 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd121 d120 d121 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd122 d121 d122 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd123 d122 d123 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd124 d123 d124 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd125 d124 d125 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd126 d125 d126 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd127 d126 d127 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd128 d127 d128 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd129 d128 d129 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd130 d129 d130 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd131 d130 d131 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd132 d131 d132 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd133 d132 d133 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd134 d133 d134 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd135 d134 d135 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd136 d135 d136 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRd137 d136 D137 GND sky130_fd_pr__res_high_po w=1.41 l=11
XRdt1 D137 DT GND sky130_fd_pr__res_high_po w=1.41 l=11
XRdt2 D137 DT GND sky130_fd_pr__res_high_po w=1.41 l=11
XRdt3 D137 DT GND sky130_fd_pr__res_high_po w=1.41 l=11
XRdu1 DT VSNS GND sky130_fd_pr__res_high_po w=1.41 l=11
XRdu2 DT VSNS GND sky130_fd_pr__res_high_po w=1.41 l=11
XRdu3 DT VSNS GND sky130_fd_pr__res_high_po w=1.41 l=11
.ends divider
