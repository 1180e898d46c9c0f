* card bench: a follower into a common-emitter stage, each npn13G2 written differently
.subckt pair vcc gnd in out
XQ1 vcc in mid gnd npn13G2 Nx=4 selft=1
XR1 mid gnd gnd rsil w=2u l=20u m=1 b=0
XQ2 out mid
+ gnd gnd npn13g2 nx = 1
.ends pair

* ngspice keeps the first definition and ignores this one
.subckt pair vcc gnd in out
XQ1 vcc in gnd gnd npn13G2 Nx=9
.ends pair
