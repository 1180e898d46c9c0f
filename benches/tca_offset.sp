* balix_tca input offset with balix_bias, drains held at the cascode emitter level
.include $ROOT/build/netlist/balix_tca.spice
.param vd=0

vcc vcc 0 {vdd}
xbias vcc 0 nbias ntail vifcm ntail balix_bias

* GATES AND DRAINS
* The gates sit at vifcm plus a differential step; the drains are held where the
* cascode emitters put them at tt.
vgp gp vifcm {vd/2}
vgn gn vifcm {-vd/2}
xtca vcc 0 gp gn nbias qep qen balix_tca
vmp qep drain 0
vmn qen drain 0
vdrain drain 0 1.65

.control
op
if abs(v(vifcm)) < 0.5
  echo "error: operating point did not converge to a biased circuit"
end
let offset_current = i(vmp) - i(vmn)
alterparam vd=1m
reset
op
let stepped_current = i(vmp) - i(vmn)
let gm_s = (op2.stepped_current - op1.offset_current)/1m
let vos_v = -op1.offset_current/gm_s
echo gm_s = $&gm_s
echo vos_v = $&vos_v
.endc
.end
