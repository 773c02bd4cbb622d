* ==========================================================================
* ondac_ota.spice    5T follower amplifier, NMOS input pair
* ==========================================================================

.subckt ondac_ota inp inn out vbn en_buf vdd vss

* Input pair
* W x L of 10.5 um2 holds the 3 sigma offset near 6 mV. L of 1.5 um is the
* shortest that keeps VDS1 - VDsat1 above 50 mV at 1.14 V and 105 C, and the
* short pair keeps Cgs1/2 small against the source resistance of the tree.
xm1 mir inp tail vss sg13_lv_nmos w=7u l=1.5u ad=2.38p as=2.38p pd=14.68u ps=14.68u
xm2 drain2 inn tail vss sg13_lv_nmos w=7u l=1.5u ad=2.38p as=2.38p pd=14.68u ps=14.68u

* Mirror load
* Deep weak inversion (gm/ID above 30 at -40 C) keeps VSG3 low for the top
* margin of M1, and VDsat4 stays near 0.13 V at 105 C. L of 0.5 um keeps the
* mirror pole above 5 f_u at this width.
xm3 mir mir vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ad=6.8p as=6.8p pd=40.34u ps=40.34u
xm4 out mir vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ad=6.8p as=6.8p pd=40.34u ps=40.34u

* Tail
* Two units of the bias block's M6, so 2/5 of ibias (8 uA). The slew into
* the output capacitor, not the small-signal pole, sets the wake-up time.
xm5a tail vbn vss vss sg13_lv_nmos w=3.5u l=3u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xm5b tail vbn vss vss sg13_lv_nmos w=3.5u l=3u ad=1.19p as=1.19p pd=7.68u ps=7.68u

* Output capacitor
* 450 fF holds f_u near 25 MHz at fs_cold, where the phase margin through
* the string and tree is lowest, and slews 0.9 V in about 50 ns at 8 uA.
xc1 out vss cap_cmim w=17.3u l=17.3u

* Power-down cut
* With vout pulled down and vsel left at vref_lo, M1 and a reverse-biased M2
* would leak from vdd into the pull-down. The PMOS in the M2 drain breaks
* that path, sits outside the headroom of M1 and M4, and the mirror gate is
* held at vdd so that M4 is off too.
xsw2 out en_buf_b drain2 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpu  mir en_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinvp en_buf_b en_buf vdd vdd sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinvn en_buf_b en_buf vss vss sg13_lv_nmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Wire loads
* estimate
c_mir mir vss 2f
* estimate
c_tail tail vss 1f
* estimate
c_out out vss 3f

.ends ondac_ota
