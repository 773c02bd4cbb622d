* ==========================================================================
* ondac_ota.spice    5T follower amplifier, NMOS input pair
* ==========================================================================

.subckt ondac_ota inp inn out vbn en_buf pull_dn vdd vss

* Input pair
* W x L of 10.5 um2 holds the 3 sigma offset near 6 mV. L of 1.5 um is the
* shortest that keeps VDS1 - VDsat1 above 50 mV at 1.14 V and 105 C, and the
* short pair keeps Cgs1/2 small against the source resistance of the tree.
xm1 mir inp tail vss sg13_lv_nmos w=7u l=1.5u ad=2.38p as=2.38p pd=14.68u ps=14.68u
xm2 node inn tail vss sg13_lv_nmos w=7u l=1.5u ad=2.38p as=2.38p pd=14.68u ps=14.68u

* Mirror load
* Deep weak inversion (gm/ID above 30 at -40 C) keeps VSG3 low for the top
* margin of M1. At 8 uA and 105 C, VDsat4 sits near its weak-inversion floor,
* and 52 um is the width that holds VSD4 - VDsat4 at 0.1 V at 1.14 V. L of
* 0.5 um keeps the mirror pole above 3 f_u at this width.
xm3 mir mir vdd vdd sg13_lv_pmos w=52u l=0.5u ng=4 ad=8.84p as=8.84p pd=52.34u ps=52.34u
xm4 node mir vdd vdd sg13_lv_pmos w=52u l=0.5u ng=4 ad=8.84p as=8.84p pd=52.34u ps=52.34u

* Tail
* Two units of the bias block's M6, so 2/5 of ibias (8 uA). The slew into
* the output capacitor, not the small-signal pole, sets the wake-up time.
xm5a foot vbn vss vss sg13_lv_nmos w=3.5u l=3u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xm5b foot vbn vss vss sg13_lv_nmos w=3.5u l=3u ad=1.19p as=1.19p pd=7.68u ps=7.68u

* Output capacitor
* 450 fF holds f_u near 25 MHz at fs_cold, where the phase margin through
* the string and tree is lowest, and slews 0.9 V in about 50 ns at 8 uA.
xc1 node vss cap_cmim w=17.3u l=17.3u

* Output switch
* In power-down vout is pulled to vss while vsel rests at vref_lo, so M4 at
* VSG = 0 and a reverse-biased M2 would leak from vdd into the pull-down.
* The switch opens both paths. It closes when the pull-down lets go, one
* clock period after en_buf, so the node has been cleared by then (below).
* It carries no DC current when closed, so it costs no headroom and no
* offset, and with the load it makes a pole near 1 GHz. L of 0.18 um leaks
* less than 0.13 um across the open switch in power-down.
xsw  out pull_dn node vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Tail switch
* With vsel at vref_lo in power-down, M1 follows it and holds the tail node
* near 0.65 V, where M5 at VGS = 0 leaks about 70 nA at ff_hot. The switch
* opens that path. It takes about 4 mV of the 0.18 V bottom margin of M5.
* The clamp holds foot at vss in power-down rather than leaving it to
* leakage, which also let short whole-circuit runs pass en_buf where they
* had stopped with a zero time step.
xswt tail en_buf foot vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xclf foot en_buf_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Mirror gate hold
xpu  mir en_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Amplifier node hold and clamp
* In power-down the node is held at vdd, where M4 sees no drain voltage and
* M2 is off by 0.62 V. A node left floating there stopped the operating point
* at ss_cold, and a node held at vss drew 160 nA through M2 at ff_hot,
* because M1 at vsel = vref_lo holds the tail near 0.62 V. From en_buf until
* the pull-down lets go, one clock period, the clamp pulls the node to vss
* against the 8 uA of M4, in about 10 ns at ss_cold by hand estimate, so the node is not
* dumped into vout when the output switch closes.
xpn  node en_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcl1 node en_buf clmid vss sg13_lv_nmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcl2 clmid pull_dn vss vss sg13_lv_nmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Local inverter
xinvp en_buf_b en_buf vdd vdd sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinvn en_buf_b en_buf vss vss sg13_lv_nmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Wire loads
* estimate
c_mir mir vss 2f
* estimate
c_tail tail vss 1f
* estimate
c_clmid clmid vss 0.5f
* estimate
c_node node vss 2f
* estimate
c_out out vss 2f

.ends ondac_ota
