* ==========================================================================
* ondac_pgate.spice    sequencer power gate, reset hold and isolation
* ==========================================================================

.subckt ondac_pgate pd vdd_g seq_pd en_bias_seq en_str_seq en_buf_seq
+ en_bias en_str en_buf ready code0 code1 code2 code3 code4 code5 pull_dn_seq pull_dn
+ vdd vss

* Every gate here stays on vdd in power-down, so its off devices are sized
* for leakage at ff_hot. The kit's NMOS leaks least at 0.13 um (1.7 nA at
* 0.5 um wide, against 8 nA at 0.25 um and 14 nA at 0.5 um), its PMOS
* least when long (0.9 nA at 0.25 um against 4.5 nA at 0.13 um).

* pd buffer
xpdn   pd_b    pd      vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpdp   pd_b    pd      vdd   vdd  sg13_lv_pmos w=1u   l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhdn   hdr_g   pd_b    vss   vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhdp   hdr_g   pd_b    vdd   vdd  sg13_lv_pmos w=2u   l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Header
* Four units of 4 um at 0.25 um: about 0.1 V of drop at 0.4 mA at ss_cold,
* and 15 to 19 nA off at ff_hot across the full supply, against about
* 100 nA at 0.13 um.
xhdr1  vdd_g   hdr_g   vdd   vdd  sg13_lv_pmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xhdr2  vdd_g   hdr_g   vdd   vdd  sg13_lv_pmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xhdr3  vdd_g   hdr_g   vdd   vdd  sg13_lv_pmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xhdr4  vdd_g   hdr_g   vdd   vdd  sg13_lv_pmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Rail discharge
* Holds the rail at vss in power-down. Left to leakage, the rail rested at
* 180 mV at ss_cold and 7 mV at ff_hot, on currents of femtoamperes at
* -40 C, and the whole macro's operating point failed there. The header's
* leakage now flows through this device instead of the cells.
xdis   vdd_g   hdr_g   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Rail decoupling
* The rail dips for about 0.5 ns on each clock edge, by 9.5 % of vdd at
* ff_hot with this capacitor and 10.7 % without, mostly across the
* header. A MIM capacitor adds no leakage in power-down.
xcdec  vdd_g   vss     cap_cmim w=11.5u l=11.5u

* Rail sensor
* NAND of the rail and pd_b. It trips at 46 to 61 % of vdd over the
* corners, because its PMOS turns off once the rail is within |VTp| of vdd,
* so the reset is held a delay longer below. In power-down pd_b opens the
* NMOS stack, and a rail resting between the levels draws no current.
xsnp1  set_b   vdd_g   vdd   vdd  sg13_lv_pmos w=1u   l=0.18u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsnp2  set_b   pd_b    vdd   vdd  sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsnn1  set_b   vdd_g   snm   vss  sg13_lv_nmos w=0.5u l=1u    ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsnn2  snm     pd_b    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Rail-up latch
* Set by the sensor, cleared by pd, so a droop of the rail under load can
* never reset the sequencer.
xlap1  rail_ok set_b   vdd   vdd  sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlap2  rail_ok rail_b  vdd   vdd  sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlan1  rail_ok set_b   lam1  vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlan2  lam1    rail_b  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlbp1  rail_b  pd_b    vdd   vdd  sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlbp2  rail_b  rail_ok vdd   vdd  sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlbn1  rail_b  pd_b    lbm1  vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlbn2  lbm1    rail_ok vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Release delay
* Four inverters with 1 um PMOS. The rising edges through the long PMOS
* set the delay, so the rail has risen several of its time constants past
* the sensor's trip before the reset lets go.
xd1n   dly1    rail_ok vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd1p   dly1    rail_ok vdd   vdd  sg13_lv_pmos w=0.5u l=1u    ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd2n   dly2    dly1    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd2p   dly2    dly1    vdd   vdd  sg13_lv_pmos w=0.5u l=1u    ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd3n   dly3    dly2    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd3p   dly3    dly2    vdd   vdd  sg13_lv_pmos w=0.5u l=1u    ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd4n   dly4    dly3    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd4p   dly4    dly3    vdd   vdd  sg13_lv_pmos w=0.5u l=1u    ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Sequencer reset
* High with pd at once, low only a delay after the rail is up.
xrsp1  seq_pd  pd_b    vdd   vdd  sg13_lv_pmos w=1u   l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrsp2  seq_pd  dly4    vdd   vdd  sg13_lv_pmos w=1u   l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrsn1  seq_pd  pd_b    rsm   vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrsn2  rsm     dly4    vss   vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Enable gates
* The enables switch the bias and the follower's tail, so they are driven
* again from vdd. The gated rail dips by up to 10 % on a clock edge, and
* enables taken from it moved vout by 1.7 mV while ready was high (top
* bench at tt). Each is the AND of the sequencer's enable and iso_b, and
* with iso_b low its NAND has no path to vss, whatever the unpowered
* output does.
xisn   iso_b   seq_pd  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xisp   iso_b   seq_pd  vdd   vdd  sg13_lv_pmos w=1u   l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u

xebp1  eb_n    en_bias_seq vdd vdd  sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xebp2  eb_n    iso_b   vdd   vdd  sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xebn1  eb_n    en_bias_seq ebm vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xebn2  ebm     iso_b   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xebon  en_bias eb_n    vss   vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xebop  en_bias eb_n    vdd   vdd  sg13_lv_pmos w=2u   l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u

xesp1  es_n    en_str_seq vdd vdd  sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xesp2  es_n    iso_b   vdd   vdd  sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xesn1  es_n    en_str_seq esm vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xesn2  esm     iso_b   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xeson  en_str  es_n    vss   vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xesop  en_str  es_n    vdd   vdd  sg13_lv_pmos w=2u   l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u

xeup1  eu_n    en_buf_seq vdd vdd  sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xeup2  eu_n    iso_b   vdd   vdd  sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xeun1  eu_n    en_buf_seq eum vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xeun2  eum     iso_b   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xeuon  en_buf  eu_n    vss   vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xeuop  en_buf  eu_n    vdd   vdd  sg13_lv_pmos w=2u   l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Low clamps
* The code and ready are clamped low on their lines, and so are the
* sequencer's own enables ahead of their gates, so no input of the macro
* floats in power-down. The tree's inverters restore the code's levels.
* Only a collapsed rail drives these lines in power-down, and a line pulled
* low cannot forward-bias the gated PMOS drains into their well.
xcl_eb  en_bias_seq seq_pd vss vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcl_es  en_str_seq  seq_pd vss vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcl_eu  en_buf_seq  seq_pd vss vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcl_rd  ready   seq_pd vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcl_c0  code0   seq_pd vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcl_c1  code1   seq_pd vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcl_c2  code2   seq_pd vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcl_c3  code3   seq_pd vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcl_c4  code4   seq_pd vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcl_c5  code5   seq_pd vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* pull_dn isolation
* High in power-down, so it needs a gate: a PMOS clamp on the line would
* forward-bias the gated driver's drain into its collapsed well.
xpup1  pum     pull_dn_seq vdd vdd  sg13_lv_pmos w=1u   l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpup2  pull_n  seq_pd  pum   vdd  sg13_lv_pmos w=1u   l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpun1  pull_n  pull_dn_seq vss vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpun2  pull_n  seq_pd  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpon   pull_dn pull_n  vss   vss  sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpop   pull_dn pull_n  vdd   vdd  sg13_lv_pmos w=2u   l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Wire loads
* estimate
c_rail vdd_g vss 20f
* estimate
c_seqpd seq_pd vss 5f

.ends ondac_pgate
