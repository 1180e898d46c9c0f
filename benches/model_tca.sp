* BALIX model block: DC transfer of the bias-offset pair

* The C-only extraction of the core adds nothing at DC, so the pair is swept as drawn in
* its schematic. The gates are driven about vifcm and the drains are held at the level
* that the cascode emitters take in operation, 0.645 of the quad collector level.
.include $ROOT/build/netlist/balix_tca.spice

vvcc vcc 0 {vdd}
xbias vcc 0 nbias ntail vifcm ntail balix_bias

* GATES
vdiff diff 0 0
egp gp vifcm diff 0 0.5
egn gn vifcm diff 0 -0.5
xtca vcc 0 gp gn nbias qep qen balix_tca

* DRAINS
vdrain drain 0 {0.645 * (vdd - 0.5)}
vqep drain qep 0
vqen drain qen 0

.control
save i(vqep) i(vqen) v(xtca.g3p) v(xtca.g3n) v(vifcm)
op
if v(vifcm) < 0.5
  echo "error: the bias block did not start"
end
dc vdiff -1.6 1.6 0.01
let current = i(vqep) - i(vqen)
let shifted = v(xtca.g3p) - v(xtca.g3n)
set wr_singlescale
set wr_vecnames
wrdata model_tca.txt current shifted
.endc
.end
