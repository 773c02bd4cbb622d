* ==========================================================================
* ondac_ota.spice    5T follower amplifier, NMOS input pair
* ==========================================================================

.subckt ondac_ota inp inn out vbn en_buf pull_dn
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* Input pair
* M2's drain is its own gate in the follower, so VDS2 = VGS2 (0.37 to 0.46 V),
* where the lv NMOS has a gm/gds of only 30 to 33 dB at 4 um, and this pair
* sets A0. Beyond 4 um each further 0.2 dB of A0 costs about 15 ns of
* settling, because Cgs1 lowers the feedback pole and f_u must follow it.
* The narrow width (gm/ID 8 to 13) lifts VGS1, and with it VDS2 and the top
* margin of M1, while the bottom margin of M5 keeps 80 mV at ss_hot. W x L
* of 14 um2 holds the 3 sigma offset near 5.7 mV.
xm1 mir inp tail vss sg13_lv_nmos w=3.5u l=4u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xm2 node inn tail vss sg13_lv_nmos w=3.5u l=4u ad=1.19p as=1.19p pd=7.68u ps=7.68u

* Mirror load
* Deep weak inversion (gm/ID above 35 at -40 C) keeps VSG3 low for the top
* margin of M1, and at 105 C holds VDsat4 near its floor, so VSD4 - VDsat4
* stays at 0.1 V at 1.14 V. At the top code VSD4 is only 0.24 V, and the
* width of 104 um, twice the headroom minimum, lowers gds4 there. L stays at
* 0.5 um: a longer mirror needs W to grow with L to hold VDsat4, and its
* pole, falling as 1 / (W L), would then need more C_comp than the wake-up
* allows.
xm3 mir mir vdd vdd sg13_lv_pmos w=104u l=0.5u ng=4 ad=17.68p as=17.68p pd=104.34u ps=104.34u
xm4 node mir vdd vdd sg13_lv_pmos w=104u l=0.5u ng=4 ad=17.68p as=17.68p pd=104.34u ps=104.34u

* Tail
* Two units of the bias block's M6, so 2/5 of ibias (8 uA). The slew into
* the output capacitor, not the small-signal pole, sets the wake-up time.
* Three or four units gave no more A0, since VDsat5 and VGS1 rise and use up
* the bottom margin of M5 that the longer pair needs.
xm5a foot vbn vss vss sg13_lv_nmos w=3.5u l=3u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xm5b foot vbn vss vss sg13_lv_nmos w=3.5u l=3u ad=1.19p as=1.19p pd=7.68u ps=7.68u

* Output capacitor
* The pole limits need 330 fF. 410 fF keeps the mirror doublet above 3.7 f_u
* at every corner, and slews 0.9 V in 50 to 60 ns at 8 uA.
xc1 node vss cap_cmim w=16.5u l=16.5u

* Output switch
* In power-down vout is pulled to vss while vsel rests at vref_lo, so M4 at
* VSG = 0 and a reverse-biased M2 would leak from vdd into the pull-down.
* The switch opens both paths. It closes when the pull-down lets go, one
* clock period after en_buf, so the node has been cleared by then (below).
* It carries no DC current when closed, so it costs no headroom and no
* offset, and with the load it makes a pole near 1 GHz. L of 0.18 um leaks
* less than 0.13 um across the open switch in power-down.
xsw  out pull_dn_d node vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* The PMOS passes nothing until the cleared node rises past |VTp|, so the
* NMOS half drives vout from ground at the release. It only carries the
* first part of the swing, and in power-down it sits across the supply at
* VGS = 0. At ff_hot the lv NMOS leaks least at 0.18 um of the lengths from
* 0.18 um up (10.7 nA at 0.5 um for W = 0.15 um). W = 0.3 um leaks 2.7 nA
* there and shares the dip at the release twice as fast as 0.15 um.
xswn out pull_dn_b node vss sg13_lv_nmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Tail switch
* With vsel at vref_lo in power-down, M1 follows it and holds the tail node
* near 0.65 V, where M5 at VGS = 0 leaks about 70 nA at ff_hot. The switch
* opens that path. It takes about 4 mV of the 0.18 V bottom margin of M5.
* The clamp holds foot at vss in power-down rather than leaving it to
* leakage, which also let short whole-circuit runs pass en_buf where they
* had stopped with a zero time step.
xswt tail en_buf foot vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xclf foot en_buf_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Slew boost
* From the pull-down's release until the one-shot below ends, xm5c adds 10 to
* 16 uA to the tail, and the wake-up slews 2.3 to 2.5 times faster. The loop
* is compensated for the 8 uA tail only, so the boost ends 35 to 41 ns after
* the release, near the end of the slew, and the follower settles at 8 uA.
* The tail's step at the boost's end kicks vsel through the pair and throws
* vout past its level, further in the whole macro than with the follower
* and bias alone (datasheet, section 12). A boost of 24 to 28 ns (5.7 um
* capacitor) cut that to 2 mV in the analog core and settled faster, but the model's single slew and pole
* then missed the transistors' wake-up by up to 35 %. The switch ties the
* drain to foot, which is clamped to vss in power-down, so it has no drain
* voltage there.
* Short, because the gate area loads vbn. Three tail units (31.5 um2) slowed
* the bias block's start at en_buf, and with it the trim's reference, which
* cut the ready lead of a die trimmed to code 63 at ss_cold from 19.1 to
* 13.2 ns.
xm5c bfoot vbn vss vss sg13_lv_nmos w=5.5u l=1u ad=1.87p as=1.87p pd=11.68u ps=11.68u
* half the tail switch, since its drop only lowers xm5c's drain voltage
xswb foot boost bfoot vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Boost one-shot
* The pull-down holds bdly at vdd. After the release the sink discharges it
* into xbc, and the boost ends when bdly falls through about 0.45 V. xbc is a
* MIM capacitor like C1, so the boost is longest at the capacitor's high
* corner, where the slew is slowest. Once the boost has ended bdly rests at
* vss and no static current flows.
* least gate on pull_dn_b, whose rise closes the output switch
xbpc  bdly   pull_dn_b vdd  vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* the tail unit's length on vbn, so the delay follows ibias; 1.5 to 1.8 uA
xbsk  bdly   vbn       bsrc vss sg13_lv_nmos w=1.4u  l=3u    ad=0.476p as=0.476p pd=3.48u ps=3.48u
* opens the sink in power-down, where it leaked 15 nA at ff_hot without it
xbse  bsrc   en_buf    vss  vss sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
* about 75 fF, for a boost of 35 to 41 ns
xbc   bdly   vss cap_cmim w=7u l=7u
* long, since bdly passes the threshold slowly
xbip  bdly_b bdly      vdd  vdd sg13_lv_pmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xbin  bdly_b bdly      vss  vss sg13_lv_nmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u
* NOR of pull_dn_d and bdly_b, so the boost starts once both halves of the
* output switch are closed, and the tail's step at the start is shared by
* the node and vout. The PMOS on pull_dn_d is long because it stands off vdd
* in power-down.
xbnp1 bnor   pull_dn_d vdd  vdd sg13_lv_pmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xbnp2 boost  bdly_b    bnor vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbnn1 boost  pull_dn_d vss  vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xbnn2 boost  bdly_b    vss  vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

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

* Switch drive
* The NMOS half closes first and the PMOS half follows through a second
* inverter, so the PMOS gate's fall couples its 4 um of overlap into vout
* only once vout is tied to the node. Its slow fall, through three short
* NMOS in series, lets the NMOS half share that charge as it arrives.
* The stack leaks 0.2 nA at ff_hot in power-down, where one 0.15 / 0.5 um
* device would leak 10.7 nA. The first inverter's PMOS, off in power-down,
* leaks 0.24 nA at 0.15 / 0.5 um.
xinsp pull_dn_b pull_dn   vdd vdd sg13_lv_pmos w=0.15u l=0.5u  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xinsn pull_dn_b pull_dn   vss vss sg13_lv_nmos w=0.15u l=0.18u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xidp  pull_dn_d pull_dn_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xidn1 pull_dn_d pull_dn_b st1 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xidn2 st1       pull_dn_b st2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xidn3 st2       pull_dn_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Offset trim
* Unit currents into or out of mir shift the balance of the pair. At code 32
* the trim carries no current.
xtrim mir vbn trim0 trim1 trim2 trim3 trim4 trim5 en_buf en_buf_b pull_dn_b vdd vss
+ ondac_trim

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
* estimate
c_pull_dn_b pull_dn_b vss 0.5f
* estimate
c_pull_dn_d pull_dn_d vss 1f
* estimate
c_bfoot bfoot vss 1f
* estimate
c_bdly bdly vss 1f
* estimate
c_boost boost vss 1f

.ends ondac_ota
