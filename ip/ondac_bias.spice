* ==========================================================================
* ondac_bias.spice    tail bias mirror, power-down switches, pull-down
* ==========================================================================

.subckt ondac_bias ibias vbn vout en_bias en_buf pull_dn vdd vss

* Local inverters
* L of 0.25 um cuts their leakage in power-down at ff_hot.
xi1p en_bias_b en_bias vdd vdd sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi1n en_bias_b en_bias vss vss sg13_lv_nmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi2p en_buf_b en_buf vdd vdd sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi2n en_buf_b en_buf vss vss sg13_lv_nmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ibias switch and gate clamp
* NMOS switch because the M6 gate sits near 0.5 V and an NMOS still has
* 0.6 V of gate drive there at 1.14 V. In power-down its drain sits at the
* bias source's compliance, which must be no higher than vdd.
xsw ibias en_bias gate vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcl1 gate en_bias_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* M6 diode
* Five units of the tail unit (3.5 um / 3 um), one instance each, so each
* tail unit carries 1/5 of ibias (4 uA).
xm6a gate gate vss vss sg13_lv_nmos w=3.5u l=3u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xm6b gate gate vss vss sg13_lv_nmos w=3.5u l=3u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xm6c gate gate vss vss sg13_lv_nmos w=3.5u l=3u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xm6d gate gate vss vss sg13_lv_nmos w=3.5u l=3u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xm6e gate gate vss vss sg13_lv_nmos w=3.5u l=3u ad=1.19p as=1.19p pd=7.68u ps=7.68u

* vbn gate and clamp
xtgn gate en_buf vbn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtgp gate en_buf_b vbn vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcl2 vbn en_buf_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Output pull-down
* Its channel and overlap charge land on vout when it lets go, before the
* follower's output switch has closed. W / L stays near 2, so it holds vout
* as before, with a thirteenth of the gate area. Released with vout at
* 0.9 V it leaks 0.85 nA at ff_hot, against 21 nA at 1 / 0.5 um.
xpd vout pull_dn vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Wire loads
* estimate
c_gate gate vss 2f
* estimate
c_vbn vbn vss 2f

.ends ondac_bias
