* rhotank bench fixture

* The including deck sets band, bias, vtune_v, en_start, t_en and kick before this file.
* A deck changes iref_a, t_disable, t_reenable, band_next, t_band and
* t_band_back only with alterparam, because these defaults override a .param
* placed before this file. The disable and second enable edges default to
* 10 s and 20 s, past any run and past the 1 s to which current.sp moves
* t_en, and so do the band step to band_next and its step back.
.param iref_a=50u t_disable=10 t_reenable=20
.param band_next=0 t_band=10 t_band_back=20

* Bits of the band and bias codes
.param band0_v={vdd*(band-2*floor(band/2))}
.param band1_v={vdd*(floor(band/2)-2*floor(band/4))}
.param band2_v={vdd*(floor(band/4)-2*floor(band/8))}
.param band3_v={vdd*(floor(band/8)-2*floor(band/16))}
.param next0_v={vdd*(band_next-2*floor(band_next/2))}
.param next1_v={vdd*(floor(band_next/2)-2*floor(band_next/4))}
.param next2_v={vdd*(floor(band_next/4)-2*floor(band_next/8))}
.param next3_v={vdd*(floor(band_next/8)-2*floor(band_next/16))}
.param bias0_v={vdd*(bias-2*floor(bias/2))}
.param bias1_v={vdd*(floor(bias/2)-2*floor(bias/4))}
.param bias2_v={vdd*(floor(bias/4)-2*floor(bias/8))}

* Supplies
* The dividers and the reference have their own, so that i(vdd) is the
* macro's alone.
Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vref vdd_ref 0 {vdd}

* Tuning line through the loop filter
Vtune tune_source 0 {vtune_v}
Rtune tune_source vtune 10k
Ctune vtune 0 10p

* Reference current, with the source's own impedance
Iref vdd_ref iref {iref_a}
Riref vdd_ref iref 1Meg
Ciref iref 0 1p

* Digital pins through 1 kohm with 100 ps edges
* The band pins step to band_next at t_band and back at t_band_back. An
* operating point takes their dc value, which the model alters in place.
Vband0 band0_source 0 dc {band0_v} pwl(0 {band0_v} {t_band} {band0_v} {t_band+100p} {next0_v} {t_band_back} {next0_v} {t_band_back+100p} {band0_v})
Vband1 band1_source 0 dc {band1_v} pwl(0 {band1_v} {t_band} {band1_v} {t_band+100p} {next1_v} {t_band_back} {next1_v} {t_band_back+100p} {band1_v})
Vband2 band2_source 0 dc {band2_v} pwl(0 {band2_v} {t_band} {band2_v} {t_band+100p} {next2_v} {t_band_back} {next2_v} {t_band_back+100p} {band2_v})
Vband3 band3_source 0 dc {band3_v} pwl(0 {band3_v} {t_band} {band3_v} {t_band+100p} {next3_v} {t_band_back} {next3_v} {t_band_back+100p} {band3_v})
Vbias0 bias0_source 0 {bias0_v}
Vbias1 bias1_source 0 {bias1_v}
Vbias2 bias2_source 0 {bias2_v}
Ven en_source 0 pwl(0 {en_start*vdd} {t_en} {en_start*vdd} {t_en+100p} {vdd} {t_disable} {vdd} {t_disable+100p} 0 {t_reenable} 0 {t_reenable+100p} {vdd})
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Rband3 band3_source band3 1k
Rbias0 bias0_source bias0 1k
Rbias1 bias1_source bias1 1k
Rbias2 bias2_source bias2 1k
Ren en_source en 1k

* Differential kick at the tank pins
* Steady-state benches start enabled from the operating point, and this
* 0.2 ns pulse of about 0.6 pC puts the tank near its running amplitude, so
* 20 cycles can be measured a few nanoseconds later. Start-up runs with
* kick=0, from the disabled state.
Ikick ind_n ind_p pwl(0 0 0.05n 0 0.1n {kick} 0.2n {kick} 0.25n 0)

* Macro and its divider loads
Xdut vdd 0 vtune iref band0 band1 band2 band3 bias0 bias1 bias2 en out_p out_n ind_p ind_n rhotank
Xdiv_p out_p div_p vdd_div 0 tspc_div2
Xdiv_n out_n div_n vdd_div 0 tspc_div2

.include spice/rhotank.spice
.include spice/vco_core.spice
.include spice/inductor.spice
.include bench/loads/tspc_div2.spice
.options method=gear reltol=1e-4
