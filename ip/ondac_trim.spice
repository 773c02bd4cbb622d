* ==========================================================================
* ondac_trim.spice    follower offset trim, sign and magnitude
* ==========================================================================

.subckt ondac_trim mir vbn trim0 trim1 trim2 trim3 trim4 trim5
+ en_buf en_buf_b vdd vss

* The code is offset binary. With trim5 high, trim[4:0] unit sinks draw from
* the mirror's diode node and raise vout by u / gm1 each. With trim5 low,
* 32 - trim[4:0] unit sources feed it and lower vout as much. The switches
* sit between the units and the rails, so at code 32 and in power-down no
* trim current flows into mir. The step follows 1 / gm1, so it is about 1.6
* times larger hot than cold.

* --------------------------------------------------------------------------
* Unit reference
* --------------------------------------------------------------------------
* About 0.5 uA from vbn into 16 PMOS unit fingers, mirrored into 16 NMOS
* unit fingers, so u is about 32 nA on either side. The chain is off with
* vbn in power-down and draws about 1 uA when awake.
xref   pbias vbn   vss   vss sg13_lv_nmos w=1u  l=8u         ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xpdio  pbias pbias vdd   vdd sg13_lv_pmos w=16u l=2u   ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u
xpout  vcas  pbias vdd   vdd sg13_lv_pmos w=16u l=2u   ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u
xcref  vcas  vcas  nbias vss sg13_lv_nmos w=8u  l=0.5u ng=4  ad=1.52p as=2.12p pd=9.52u  ps=14.12u
xndio  nbias nbias vss   vss sg13_lv_nmos w=8u  l=4u   ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u

* Power-down clamps
xclp   pbias en_buf   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcln   nbias en_buf_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* --------------------------------------------------------------------------
* Up units: sinks from mir
* --------------------------------------------------------------------------
* In weak inversion the NMOS units gain about 30 % from the diode's 0.2 V
* to mir's 0.8 V of drain voltage, even at 4 um. The cascode, biased from
* the diode stack of the reference, holds their drains at the diode's level,
* so both halves keep the same step at every corner. Every bit is made of
* equal fingers, so the weights hold across the kit's width effects.
xucas  mir   vcas  ucom vss sg13_lv_nmos w=8u   l=0.5u  ng=4  ad=1.52p as=2.12p pd=9.52u  ps=14.12u

xun0   ucom  nbias un0  vss sg13_lv_nmos w=0.5u l=4u          ad=0.17p as=0.17p pd=1.68u  ps=1.68u
xun1   ucom  nbias un1  vss sg13_lv_nmos w=1u   l=4u    ng=2  ad=0.19p as=0.34p pd=1.76u  ps=3.36u
xun2   ucom  nbias un2  vss sg13_lv_nmos w=2u   l=4u    ng=4  ad=0.38p as=0.53p pd=3.52u  ps=5.12u
xun3   ucom  nbias un3  vss sg13_lv_nmos w=4u   l=4u    ng=8  ad=0.76p as=0.91p pd=7.04u  ps=8.64u
xun4   ucom  nbias un4  vss sg13_lv_nmos w=8u   l=4u    ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u

* Bit switches, scaled with their bits, and the sign switch
* Thick-oxide switches: at code 32 each unit's off switch sits at zero
* gate drive, and the lv devices leaked 26 nA through them at ff_hot, 0.9 mV
* at the follower's input. The thick-oxide ones leak under 1 nA there.
xuw0   un0   trim0 upr  vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xuw1   un1   trim1 upr  vss sg13_hv_nmos w=1u l=0.45u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
xuw2   un2   trim2 upr  vss sg13_hv_nmos w=2u l=0.45u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
xuw3   un3   trim3 upr  vss sg13_hv_nmos w=4u l=0.45u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
xuw4   un4   trim4 upr  vss sg13_hv_nmos w=8u l=0.45u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u
xusg   upr   trim5 vss  vss sg13_hv_nmos w=16u l=0.45u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u

* --------------------------------------------------------------------------
* Down units: sources into mir
* --------------------------------------------------------------------------
xdn0   mir   pbias dn0  vdd sg13_lv_pmos w=1u   l=2u            ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xdn1   mir   pbias dn1  vdd sg13_lv_pmos w=2u   l=2u    ng=2    ad=0.38p as=0.68p pd=2.76u  ps=5.36u
xdn2   mir   pbias dn2  vdd sg13_lv_pmos w=4u   l=2u    ng=4    ad=0.76p as=1.06p pd=5.52u  ps=8.12u
xdn3   mir   pbias dn3  vdd sg13_lv_pmos w=8u   l=2u    ng=8    ad=1.52p as=1.82p pd=11.04u ps=13.64u
xdn4   mir   pbias dn4  vdd sg13_lv_pmos w=16u  l=2u    ng=16   ad=3.04p as=3.34p pd=22.08u ps=24.68u

* Offset-binary unit: the down count 32 - trim[4:0] is the complement plus one
xdnx   mir   pbias dnr  vdd sg13_lv_pmos w=1u   l=2u            ad=0.34p as=0.34p pd=2.68u  ps=2.68u

* Bit switches and the sign switch
xdw0   dn0   trim0 dnr  vdd sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdw1   dn1   trim1 dnr  vdd sg13_hv_pmos w=1u l=0.45u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
xdw2   dn2   trim2 dnr  vdd sg13_hv_pmos w=2u l=0.45u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
xdw3   dn3   trim3 dnr  vdd sg13_hv_pmos w=4u l=0.45u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
xdw4   dn4   trim4 dnr  vdd sg13_hv_pmos w=8u l=0.45u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u
xdsg   dnr   trim5 vdd  vdd sg13_hv_pmos w=16u l=0.45u ng=32 ad=3.04p as=3.19p pd=28.16u ps=29.76u

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
* estimate
c_pbias pbias vss 3f
* estimate
c_nbias nbias vss 3f
* estimate
c_ucom  ucom  vss 2f
.ends ondac_trim
