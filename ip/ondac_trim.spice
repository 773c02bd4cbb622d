* ==========================================================================
* ondac_trim.spice    follower offset trim, sign and magnitude
* ==========================================================================

.subckt ondac_trim mir vbn trim0 trim1 trim2 trim3 trim4 trim5
+ en_buf en_buf_b vdd vss

* The code is offset binary. With trim5 high, trim[4:0] unit sinks draw from
* the mirror's diode node and raise vout by u / gm1 each. With trim5 low,
* 32 - trim[4:0] unit sources feed it and lower vout as much. Each unit's
* two switches sit between its source and the rail, in series, so at code 32
* and in power-down every unit is a stack of off devices and no trim current
* flows. The step follows 1 / gm1, so it is about 1.6 times larger hot than
* cold.

* --------------------------------------------------------------------------
* Unit reference
* --------------------------------------------------------------------------
* 0.42 uA from vbn into 16 PMOS unit fingers, mirrored into 16 NMOS unit
* fingers, so u is about 26 nA on either side. The chain is off with vbn in
* power-down and draws 0.84 uA when awake.
xref   pbias vbn   vss vss sg13_lv_nmos w=1u  l=8u        ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xpdio  pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u
xpout  nbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u
xndio  nbias nbias vss vss sg13_lv_nmos w=16u l=2u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u

* Power-down clamps
xclp   pbias en_buf   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcln   nbias en_buf_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* --------------------------------------------------------------------------
* Up units: sinks from mir
* --------------------------------------------------------------------------
* Unit fingers of 1 um / 2 um in weak inversion, and each switch scaled with
* its bit, so every finger sees the same drop and the weights hold across
* the kit's width effects.
xun0   mir   nbias un0  vss sg13_lv_nmos w=1u  l=2u          ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xuna0  un0   trim0 una0 vss sg13_lv_nmos w=0.5u l=0.13u      ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xunb0  una0  trim5 vss  vss sg13_lv_nmos w=0.5u l=0.13u      ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xun1   mir   nbias un1  vss sg13_lv_nmos w=2u  l=2u   ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u
xuna1  un1   trim1 una1 vss sg13_lv_nmos w=1u  l=0.13u ng=2  ad=0.19p  as=0.34p  pd=1.76u  ps=3.36u
xunb1  una1  trim5 vss  vss sg13_lv_nmos w=1u  l=0.13u ng=2  ad=0.19p  as=0.34p  pd=1.76u  ps=3.36u
xun2   mir   nbias un2  vss sg13_lv_nmos w=4u  l=2u   ng=4  ad=0.76p  as=1.06p  pd=5.52u  ps=8.12u
xuna2  un2   trim2 una2 vss sg13_lv_nmos w=2u  l=0.13u ng=4  ad=0.38p  as=0.53p  pd=3.52u  ps=5.12u
xunb2  una2  trim5 vss  vss sg13_lv_nmos w=2u  l=0.13u ng=4  ad=0.38p  as=0.53p  pd=3.52u  ps=5.12u
xun3   mir   nbias un3  vss sg13_lv_nmos w=8u  l=2u   ng=8  ad=1.52p  as=1.82p  pd=11.04u ps=13.64u
xuna3  un3   trim3 una3 vss sg13_lv_nmos w=4u  l=0.13u ng=8  ad=0.76p  as=0.91p  pd=7.04u  ps=8.64u
xunb3  una3  trim5 vss  vss sg13_lv_nmos w=4u  l=0.13u ng=8  ad=0.76p  as=0.91p  pd=7.04u  ps=8.64u
xun4   mir   nbias un4  vss sg13_lv_nmos w=16u l=2u   ng=16 ad=3.04p  as=3.34p  pd=22.08u ps=24.68u
xuna4  un4   trim4 una4 vss sg13_lv_nmos w=8u  l=0.13u ng=16 ad=1.52p  as=1.67p  pd=14.08u ps=15.68u
xunb4  una4  trim5 vss  vss sg13_lv_nmos w=8u  l=0.13u ng=16 ad=1.52p  as=1.67p  pd=14.08u ps=15.68u

* --------------------------------------------------------------------------
* Down units: sources into mir
* --------------------------------------------------------------------------
xdn0   mir   pbias dn0  vdd sg13_lv_pmos w=1u  l=2u          ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xdna0  dn0   trim0 dna0 vdd sg13_lv_pmos w=0.5u l=0.13u      ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xdnb0  dna0  trim5 vdd  vdd sg13_lv_pmos w=0.5u l=0.13u      ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xdn1   mir   pbias dn1  vdd sg13_lv_pmos w=2u  l=2u   ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u
xdna1  dn1   trim1 dna1 vdd sg13_lv_pmos w=1u  l=0.13u ng=2  ad=0.19p  as=0.34p  pd=1.76u  ps=3.36u
xdnb1  dna1  trim5 vdd  vdd sg13_lv_pmos w=1u  l=0.13u ng=2  ad=0.19p  as=0.34p  pd=1.76u  ps=3.36u
xdn2   mir   pbias dn2  vdd sg13_lv_pmos w=4u  l=2u   ng=4  ad=0.76p  as=1.06p  pd=5.52u  ps=8.12u
xdna2  dn2   trim2 dna2 vdd sg13_lv_pmos w=2u  l=0.13u ng=4  ad=0.38p  as=0.53p  pd=3.52u  ps=5.12u
xdnb2  dna2  trim5 vdd  vdd sg13_lv_pmos w=2u  l=0.13u ng=4  ad=0.38p  as=0.53p  pd=3.52u  ps=5.12u
xdn3   mir   pbias dn3  vdd sg13_lv_pmos w=8u  l=2u   ng=8  ad=1.52p  as=1.82p  pd=11.04u ps=13.64u
xdna3  dn3   trim3 dna3 vdd sg13_lv_pmos w=4u  l=0.13u ng=8  ad=0.76p  as=0.91p  pd=7.04u  ps=8.64u
xdnb3  dna3  trim5 vdd  vdd sg13_lv_pmos w=4u  l=0.13u ng=8  ad=0.76p  as=0.91p  pd=7.04u  ps=8.64u
xdn4   mir   pbias dn4  vdd sg13_lv_pmos w=16u l=2u   ng=16 ad=3.04p  as=3.34p  pd=22.08u ps=24.68u
xdna4  dn4   trim4 dna4 vdd sg13_lv_pmos w=8u  l=0.13u ng=16 ad=1.52p  as=1.67p  pd=14.08u ps=15.68u
xdnb4  dna4  trim5 vdd  vdd sg13_lv_pmos w=8u  l=0.13u ng=16 ad=1.52p  as=1.67p  pd=14.08u ps=15.68u

* Offset-binary unit: the down count 32 - trim[4:0] is the complement plus one
xdnx   mir   pbias dnx  vdd sg13_lv_pmos w=1u  l=2u          ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xdnbx  dnx   trim5 vdd  vdd sg13_lv_pmos w=0.5u l=0.13u      ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
* estimate
c_pbias pbias vss 3f
* estimate
c_nbias nbias vss 3f
.ends ondac_trim
