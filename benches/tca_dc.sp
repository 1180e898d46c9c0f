balix_tca differential transfer with balix_bias
.include $ROOT/build/netlist/balix_tca.spice
.param vsup={vdd} span=1 slope=1.8e6 tau=150n
.func ramp(t) {slope*(t+t*t/(2*tau))}
.options method=gear reltol=1e-4

* SUPPLY AND BIAS
vcc vcc 0 {vsup}
xbias vcc 0 nbias ntail vifcm ntail balix_bias
xifin 0 ifp ifn vifcm gp gn balix_ifin
xtca vcc 0 gp gn nbias qep qen balix_tca

* IF FROM 2 X 50 OHM
* The coupling caps block DC, so the sweep is a slow rise from the operating
* point, shaped against the 150 ns input high-pass and read against the gate
* nodes. One side is enough because the transfer is odd.
bsp sp 0 v={span*ramp(time)}
bsn sn 0 v={-span*ramp(time)}
vacp sp spa dc 0 ac 0.5
vacn sn sna dc 0 ac 0.5 180
rsp spa ifp 50
rsn sna ifn 50

* QUAD EMITTERS
vqb qb 0 {vsup-0.45}
vqc qc 0 {vsup-0.6}
xq1 qc qb qep1 0 npn13G2 Nx=1
xq2 qc qb qep2 0 npn13G2 Nx=1
xq3 qc qb qen1 0 npn13G2 Nx=1
xq4 qc qb qen2 0 npn13G2 Nx=1
vm1 qep1 qep 0
vm2 qep2 qep 0
vm3 qen1 qen 0
vm4 qen2 qen 0

.control
save v(xbias.g3r) v(gp) v(gn) v(xtca.g3p) v(vifcm) v(ntail) i(vm1) i(vm2) i(vm3) i(vm4)
op
if abs(v(vifcm)) < 0.5
  echo op_failed = 1
  quit
end

* REST POINT
let tail = i(vm1)+i(vm2)+i(vm3)+i(vm4)
let vth3 = @n.xbias.xm3r.nsg13_hv_nmos[vth]
let a0 = v(xtca.g3p)-vth3
let i1r = @n.xbias.xm1r.nsg13_hv_nmos[ids]
let i3r = @n.xbias.xm3r.nsg13_hv_nmos[ids]/4
let a0sq = (v(vifcm)-v(xbias.g3r))/(sqrt(i1r/i3r)-1)
let tail_ma_v = tail*1e3
let vb_v = v(gp)-v(xtca.g3p)
echo tail_ma = $&tail_ma_v
echo a0_v = $&a0
echo a0_square_law_v = $&a0sq
echo vb_v = $&vb_v

* GM AT THE IF AGAINST DC
* A planted DC offset meets the Gm at DC, the IF the Gm at 20 MHz, where the followers
* lag on the M3 and M4 gates. The ratio is taken from gate to drain, so the IF coupling
* drops out.
ac lin 1 1k 1k
let gm_dc = mag((i(vm1)+i(vm2)-i(vm3)-i(vm4))/(v(gp)-v(gn)))
ac lin 1 20meg 20meg
let gm_if = mag((i(vm1)+i(vm2)-i(vm3)-i(vm4))/(v(gp)-v(gn)))
let gm_ratio = 20*log10(gm_if/ac1.gm_dc)
echo gm_if_over_dc_db = $&gm_ratio

* RAMP
tran 200p 400n 0 500p
let vgd = v(gp)-v(gn)
let iout = i(vm1)+i(vm2)-i(vm3)-i(vm4)
let gm = deriv(iout)/deriv(vgd)
meas tran gm0 find gm when vgd=0.05
let gmrel = gm/gm0
meas tran vhi find vgd when gmrel=0.891 fall=LAST from=20n
let gm_ms_v = abs(gm0)*1e3
let flat_v = 2*vhi
echo gm_ms = $&gm_ms_v
echo flat_range_v = $&flat_v
wrdata tca_dc_sweep.txt vgd gm
.endc
.end
