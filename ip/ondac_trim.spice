* ==========================================================================
* ondac_trim.spice    follower offset trim, sign and magnitude
* ==========================================================================

.subckt ondac_trim mir node vbn trim0 trim1 trim2 trim3 trim4 trim5
+ en_buf en_buf_b vdd vss

* The code is offset binary: trim5 high trims vout up by trim[4:0] units,
* low trims it down by 32 - trim[4:0]. A unit current drawn from mir raises
* vout by u / gm1, drawn from node it lowers vout as much. Each magnitude
* bit has one sink, reached from mir through two NMOS (trim5 and the bit
* both high) or from node through two PMOS (both low), so no logic is
* needed and at code 32 no trim current flows. The step follows 1 / gm1, so
* it is about 1.6 times larger hot than cold.

* --------------------------------------------------------------------------
* Unit reference
* --------------------------------------------------------------------------
* 0.42 uA from vbn, mirrored into 16 unit fingers, so u is about 26 nA.
* The chain is off with vbn in power-down and adds 0.84 uA when awake.
xref   pgate vbn   vss  vss sg13_lv_nmos w=1u  l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdio  pgate pgate vdd  vdd sg13_lv_pmos w=2u  l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpout  vbt   pgate vdd  vdd sg13_lv_pmos w=2u  l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xndio  vbt   vbt   vss  vss sg13_lv_nmos w=16u l=2u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u

* Power-down clamps
xclp   pgate en_buf   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcln   vbt   en_buf_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* --------------------------------------------------------------------------
* Binary-weighted sinks
* --------------------------------------------------------------------------
* Unit fingers of 1 um / 2 um in weak inversion. Every bit is made of equal
* fingers, so the weights hold across the kit's width effects, and a
* finger's 2 um2 keeps the settling of vbt near 40 ns after en_buf.
xs0    sink0 vbt vss vss sg13_lv_nmos w=1u  l=2u        ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xs1    sink1 vbt vss vss sg13_lv_nmos w=2u  l=2u ng=2  ad=0.38p as=0.68p pd=2.76u  ps=5.36u
xs2    sink2 vbt vss vss sg13_lv_nmos w=4u  l=2u ng=4  ad=0.76p as=1.06p pd=5.52u  ps=8.12u
xs3    sink3 vbt vss vss sg13_lv_nmos w=8u  l=2u ng=8  ad=1.52p as=1.82p pd=11.04u ps=13.64u
xs4    sink4 vbt vss vss sg13_lv_nmos w=16u l=2u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u
xsx    sinkx vbt vss vss sg13_lv_nmos w=1u  l=2u        ad=0.34p as=0.34p pd=2.68u  ps=2.68u

* --------------------------------------------------------------------------
* Up paths to mir
* --------------------------------------------------------------------------
xua0   sink0 trim0 up0 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xub0   up0   trim5 mir vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xua1   sink1 trim1 up1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xub1   up1   trim5 mir vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xua2   sink2 trim2 up2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xub2   up2   trim5 mir vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xua3   sink3 trim3 up3 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xub3   up3   trim5 mir vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xua4   sink4 trim4 up4 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xub4   up4   trim5 mir vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* --------------------------------------------------------------------------
* Down paths to node
* --------------------------------------------------------------------------
* node sits at vout, 0.7 to 0.9 V, so a PMOS with its gate low still
* passes the 0.42 uA of the largest bit.
xda0   sink0 trim0 dn0  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdb0   dn0   trim5 node vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xda1   sink1 trim1 dn1  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdb1   dn1   trim5 node vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xda2   sink2 trim2 dn2  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdb2   dn2   trim5 node vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xda3   sink3 trim3 dn3  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdb3   dn3   trim5 node vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xda4   sink4 trim4 dn4  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdb4   dn4   trim5 node vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Offset-binary unit: the down code 32 - trim[4:0] is the complement plus one
xdx    sinkx trim5 node vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
* estimate
c_vbt   vbt   vss 3f
* estimate
c_pgate pgate vss 1f
.ends ondac_trim
