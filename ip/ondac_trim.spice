* ==========================================================================
* ondac_trim.spice    follower offset trim, sign and magnitude
* ==========================================================================

.subckt ondac_trim mir vbn trim0 trim1 trim2 trim3 trim4 trim5
+ en_buf en_buf_b pull_dn_b vdd vss

* The code is offset binary. With trim5 high, trim[4:0] unit sinks draw from
* the mirror's diode node and raise vout by u / gm1 each. With trim5 low,
* 32 - trim[4:0] unit sources feed it and lower vout as much, so at code 32
* no trim current flows. The step follows 1 / gm1, so it is about 1.6 times
* larger hot than cold.

* --------------------------------------------------------------------------
* Unit reference
* --------------------------------------------------------------------------
* About 0.5 uA from vbn into 16 PMOS unit fingers, mirrored into 16 NMOS
* unit fingers, so u is about 32 nA on either side. The chain is off with
* vbn in power-down and draws about 1 uA when awake. Its gates start from
* the rails at en_buf on this current, so the fingers are small (0.5 um2 P,
* 1 um2 N): with 2 um2 fingers a die trimmed to code 63 settled 300 to
* 460 ns after the pull-down's release, after ready (see Start below).
xref   refd  vbn      vss   vss sg13_lv_nmos w=1.05u l=8u            ad=0.357p as=0.357p pd=2.78u   ps=2.78u
xpdio  pbias pbias    vdd   vdd sg13_lv_pmos w=8u    l=1u     ng=16  ad=1.52p  as=1.67p  pd=14.08u  ps=15.68u
xpout  poutd pbias    vdd   vdd sg13_lv_pmos w=8u    l=1u     ng=16  ad=1.52p  as=1.67p  pd=14.08u  ps=15.68u
xcref  vcas  vcas     nbias vss sg13_lv_nmos w=4u    l=0.5u   ng=16  ad=0.76p as=0.835p pd=10.08u ps=11.18u
xndio  nbias nbias    vss   vss sg13_lv_nmos w=8u    l=2u     ng=16  ad=1.52p  as=1.67p  pd=14.08u  ps=15.68u

* Start
* The reference's gates start from the rails at en_buf and move on its
* 0.5 uA, which left a die trimmed to code 63 unsettled when ready rose at
* ss_cold. From en_buf until the pull-down lets go, one clock period, pbias
* is tied to mir, which sits near its level, and nbias then follows within
* the period. Tying nbias to vbn as well loaded the tail's gate and slowed
* the untrimmed wake-up by 6 to 9 ns.
xsp1   pbias en_buf_b  spm   vdd sg13_hv_pmos w=2u    l=0.45u  ng=4   ad=0.38p  as=0.53p  pd=3.52u   ps=5.12u
xsp2   spm   pull_dn_b mir   vdd sg13_hv_pmos w=2u    l=0.45u  ng=4   ad=0.38p  as=0.53p  pd=3.52u   ps=5.12u

* Power-down switches and clamps
* In power-down xref and xpout sit across the supply at zero gate drive
* and leaked 9 nA at ff_hot. A thick-oxide switch in each drain stops it.
xrsw   pbias en_buf   refd  vss sg13_hv_nmos w=1u    l=0.45u         ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
xpsw   vcas  en_buf_b poutd vdd sg13_hv_pmos w=2u    l=0.45u         ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u
xclp   pbias en_buf   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u         ad=0.102p as=0.102p pd=1.28u   ps=1.28u
xcln   nbias en_buf_b vss   vss sg13_lv_nmos w=0.3u  l=0.13u         ad=0.102p as=0.102p pd=1.28u   ps=1.28u

* --------------------------------------------------------------------------
* Up units: sinks from mir
* --------------------------------------------------------------------------
* In weak inversion the NMOS units gain about 30 % from the diode's 0.2 V
* of drain voltage to mir's 0.8 V. A cascode on each unit, biased from the
* diode stack of the reference, holds the unit's drain near the diode's, so
* both halves keep the same step at every corner. Each bit's switch sits
* between mir and its cascode, at zero or reverse gate drive when open. It
* is small, because the cascode below it sets the current, and wider for the
* two top bits, which the narrowest starved at ss_cold. The sign switch sits
* below the units, so at code 32 every node of the up side is held by a
* conducting device. The switches are thick-oxide, because open lv switches
* leaked 26 nA at ff_hot (0.9 mV at the pair). Every bit is made of equal
* fingers, so the weights hold across the kit's width effects.

* Bit switches
xuw0   mir   trim0    ua0   vss sg13_hv_nmos w=0.5u  l=0.45u         ad=0.17p as=0.17p pd=1.68u ps=1.68u
xuw1   mir   trim1    ua1   vss sg13_hv_nmos w=0.5u  l=0.45u         ad=0.17p as=0.17p pd=1.68u ps=1.68u
xuw2   mir   trim2    ua2   vss sg13_hv_nmos w=0.5u  l=0.45u         ad=0.17p as=0.17p pd=1.68u ps=1.68u
xuw3   mir   trim3    ua3   vss sg13_hv_nmos w=1u    l=0.45u  ng=2   ad=0.19p as=0.34p pd=1.76u ps=3.36u
xuw4   mir   trim4    ua4   vss sg13_hv_nmos w=2u    l=0.45u  ng=4   ad=0.38p as=0.53p pd=3.52u ps=5.12u

* Cascodes
xuc0   ua0   vcas     ub0   vss sg13_lv_nmos w=0.25u l=0.5u          ad=0.085p as=0.085p pd=1.18u ps=1.18u
xuc1   ua1   vcas     ub1   vss sg13_lv_nmos w=0.5u  l=0.5u   ng=2   ad=0.095p as=0.17p pd=1.26u ps=2.36u
xuc2   ua2   vcas     ub2   vss sg13_lv_nmos w=1u    l=0.5u   ng=4   ad=0.19p as=0.265p pd=2.52u ps=3.62u
xuc3   ua3   vcas     ub3   vss sg13_lv_nmos w=2u    l=0.5u   ng=8   ad=0.38p as=0.455p pd=5.04u ps=6.14u
xuc4   ua4   vcas     ub4   vss sg13_lv_nmos w=4u    l=0.5u   ng=16  ad=0.76p as=0.835p pd=10.08u ps=11.18u

* Units
xun0   ub0   nbias    usrc  vss sg13_lv_nmos w=0.5u  l=2u            ad=0.17p as=0.17p pd=1.68u ps=1.68u
xun1   ub1   nbias    usrc  vss sg13_lv_nmos w=1u    l=2u     ng=2   ad=0.19p as=0.34p pd=1.76u ps=3.36u
xun2   ub2   nbias    usrc  vss sg13_lv_nmos w=2u    l=2u     ng=4   ad=0.38p as=0.53p pd=3.52u ps=5.12u
xun3   ub3   nbias    usrc  vss sg13_lv_nmos w=4u    l=2u     ng=8   ad=0.76p as=0.91p pd=7.04u ps=8.64u
xun4   ub4   nbias    usrc  vss sg13_lv_nmos w=8u    l=2u     ng=16  ad=1.52p as=1.67p pd=14.08u ps=15.68u

* Sign switch
xusg   usrc  trim5    vss   vss sg13_hv_nmos w=4u    l=0.45u  ng=8   ad=0.76p as=0.91p pd=7.04u ps=8.64u

* --------------------------------------------------------------------------
* Down units: sources into mir
* --------------------------------------------------------------------------
* Sign and bit switches
xdsg   mir   trim5    dnc   vdd sg13_hv_pmos w=1u    l=0.45u  ng=2   ad=0.19p  as=0.34p  pd=1.76u   ps=3.36u

xdw0   dnc   trim0    dn0   vdd sg13_hv_pmos w=0.5u  l=0.45u         ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xdw1   dnc   trim1    dn1   vdd sg13_hv_pmos w=1u    l=0.45u  ng=2   ad=0.19p  as=0.34p  pd=1.76u   ps=3.36u
xdw2   dnc   trim2    dn2   vdd sg13_hv_pmos w=2u    l=0.45u  ng=4   ad=0.38p  as=0.53p  pd=3.52u   ps=5.12u
xdw3   dnc   trim3    dn3   vdd sg13_hv_pmos w=4u    l=0.45u  ng=8   ad=0.76p  as=0.91p  pd=7.04u   ps=8.64u
xdw4   dnc   trim4    dn4   vdd sg13_hv_pmos w=8u    l=0.45u  ng=16  ad=1.52p  as=1.67p  pd=14.08u  ps=15.68u

* Units, and the offset-binary unit: the down count is the complement plus one
xdn0   dn0   pbias    vdd   vdd sg13_lv_pmos w=0.5u  l=1u            ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u
xdn1   dn1   pbias    vdd   vdd sg13_lv_pmos w=1u    l=1u     ng=2   ad=0.19p  as=0.34p  pd=1.76u   ps=3.36u
xdn2   dn2   pbias    vdd   vdd sg13_lv_pmos w=2u    l=1u     ng=4   ad=0.38p  as=0.53p  pd=3.52u   ps=5.12u
xdn3   dn3   pbias    vdd   vdd sg13_lv_pmos w=4u    l=1u     ng=8   ad=0.76p  as=0.91p  pd=7.04u   ps=8.64u
xdn4   dn4   pbias    vdd   vdd sg13_lv_pmos w=8u    l=1u     ng=16  ad=1.52p  as=1.67p  pd=14.08u  ps=15.68u
xdnx   dnc   pbias    vdd   vdd sg13_lv_pmos w=0.5u  l=1u            ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
* estimate
c_pbias pbias vss 3f
* estimate
c_nbias nbias vss 3f
* estimate
c_usrc  usrc  vss 2f
.ends ondac_trim
