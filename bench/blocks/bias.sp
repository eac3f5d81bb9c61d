vco_bias block testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-4

.include build/netlist/vco_bias.spice

* supply and reference
Vsup vdd 0 {vdd}
Iref vdd iref 50u
Rref vdd iref 1meg
Cref iref 0 1p

* control pins, 1 kohm each
* en rises at 5 ns, and the code steps from 4 to 0 at 2 us and to 7 at 2.5 us
Ven en_drive 0 pwl(0 0 5n 0 5.1n {vdd})
Ren en_drive en 1k
Vb2 b2_drive 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0 2.5u 0 2.5001u {vdd})
Rb2 b2_drive bias2 1k
Vb1 b1_drive 0 pwl(0 0 2.5u 0 2.5001u {vdd})
Rb1 b1_drive bias1 1k
Vb0 b0_drive 0 pwl(0 0 2.5u 0 2.5001u {vdd})
Rb0 b0_drive bias0 1k

Xdut vdd 0 iref en bias0 bias1 bias2 vbn vvar vco_bias

* copy of the core mirror, drain held at 0.6 V
XRmn vbn gmn 0 rppd w=0.5e-6 l=19.2e-6 m=1 b=0
XCmn gmn dmn cap_cmim w=14.1e-6 l=14.1e-6 m=1
XMN dmn gmn 0 0 sg13_lv_nmos w=24u l=0.13u ng=6 m=1
Vmn dmn 0 0.6

* varactor alone, for the C-V midpoint
* V_mid is the well-to-gate voltage where C first rises through (Cmin + Cmax) / 2 between 0 and 1.2 V
Vtune var_well 0 0
Vgate var_gate 0 0 ac 1
XMV var_well var_gate var_well var_well sg13_lv_pmos w=20u l=0.5u ng=10 m=1

.control
set num_threads=1

* run the enable and code sequence
echo running the enable and code sequence
tran 100p 3u
let imn_ma = -i(vmn)*1e3
let idd_ua = -i(vsup)*1e6

* measure the core current at each code
meas tran imn_code4_ma avg imn_ma from=1.9u to=2u
meas tran imn_code0_ma avg imn_ma from=2.4u to=2.5u
meas tran imn_code7_ma avg imn_ma from=2.9u to=3u
let ratio_code0 = imn_code0_ma/imn_code4_ma
let ratio_code7 = imn_code7_ma/imn_code4_ma
print ratio_code0 ratio_code7

* measure vvar and the supply current
meas tran vvar_v avg v(vvar) from=1.9u to=2u
meas tran vvar_code0_v avg v(vvar) from=2.4u to=2.5u
meas tran vvar_code7_v avg v(vvar) from=2.9u to=3u
meas tran idd_bias_ua avg idd_ua from=1.9u to=2u

* measure the enable
meas tran iref_pin_v_en0 avg v(iref) from=3n to=5n
meas tran vbn_final avg v(vbn) from=1.9u to=2u
let vbn_98 = 0.98*vbn_final
meas tran vbn_t98 when v(vbn)=$&vbn_98 rise=last from=5n to=2u
let vbn_settle_ns = (vbn_t98 - 5e-9)*1e9
print vbn_settle_ns

* Keep vvar in a variable, because the C-V sweep leaves the transient plot.
set vvar_code4 = "$&vvar_v"

* sweep the varactor well from 0 to 1.2 V
echo sweeping the varactor C-V
setplot const
let cv_f = unitvec(121)
let cv_v = unitvec(121)
let step = 0
while step < 121
  let well = step*0.01
  alter vtune dc = $&well
  ac lin 1 2.45e9 2.45e9
  let cap_ac = mean(imag(-i(vgate))/(2*pi*2.45e9))
  let const.cv_f[step] = cap_ac
  let const.cv_v[step] = well
  destroy
  let step = step + 1
end
setplot const

* find the midpoint crossing
let c_half = (vecmin(cv_f) + vecmax(cv_f))/2
let vmid_v = 0
let found = 0
let step = 1
while step < 121
  if found = 0
    if cv_f[step] >= c_half
      let vmid_v = cv_v[step-1] + (c_half - cv_f[step-1])*0.01/(cv_f[step] - cv_f[step-1])
      let found = 1
    end
  end
  let step = step + 1
end
let vc_v = $vvar_code4 + vmid_v
print vmid_v vc_v
.endc

.end
