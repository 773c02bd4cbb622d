* ==========================================================================
* ondac.spice    ONDAC macro top level and analog core
* ==========================================================================

.include ondac_string.spice
.include ondac_tree.spice
.include ondac_trim.spice
.include ondac_ota.spice
.include ondac_bias.spice
.include ondac_pgate.spice
.include ../build/seq/ondac_seq.spice

* --------------------------------------------------------------------------
* Analog core: string, tree, follower and bias, enables as pins
* --------------------------------------------------------------------------
.subckt ondac_core vref_hi vref_lo ibias d0 d1 d2 d3 d4 d5
+ trim0 trim1 trim2 trim3 trim4 trim5 en_bias en_str en_buf pull_dn vout vfb vdd vss

* S_top gate drive
xinv_str   en_str_b en_str vdd vss  sg13g2_inv_1

xstring vref_hi vref_lo en_str_b
+ t1  t2  t3  t4  t5  t6  t7  t8  t9  t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd vss ondac_string

* Tap 0 is the vref_lo net itself
xtree vref_lo
+ t1  t2  t3  t4  t5  t6  t7  t8  t9  t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ d0 d1 d2 d3 d4 d5 vsel vdd vss ondac_tree

* Follower: vfb is tied to vout outside, or broken open for loop gain
xota  vsel vfb vout vbn en_buf pull_dn trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
+ ondac_ota

xbias ibias vbn vout en_bias en_buf pull_dn vdd vss ondac_bias
.ends ondac_core

* --------------------------------------------------------------------------
* Macro: analog core and sequencer
* --------------------------------------------------------------------------
.subckt ondac vref_hi vref_lo ibias d0 d1 d2 d3 d4 d5
+ trim0 trim1 trim2 trim3 trim4 trim5 pd clk vout ready vdd vss

* The sequencer runs on the gated rail vdd_g. The power gate holds it in
* reset until the rail is up, and its outputs at their power-down levels.
* clk goes straight to the sequencer, whose first gate is the OR of clk and
* its reset, so no clock edge reaches a register before the release. An
* always-on copy of that OR in front of it changed no logic and brought
* back time-step stops on clock edges at ff_hot.
xpg   pd vdd_g seq_pd en_bias_seq en_str_seq en_buf_seq
+ en_bias en_str en_buf ready code0 code1 code2 code3 code4 code5 pull_dn_seq pull_dn
+ vdd vss ondac_pgate

* The tree takes the registered code: it loads only on an edge that found
* the pins equal over a whole period (rtl/ondac_seq.sv)
xseq  clk seq_pd d0 d1 d2 d3 d4 d5 code0 code1 code2 code3 code4 code5
+ en_bias_seq en_str_seq en_buf_seq pull_dn_seq ready vdd_g vss ondac_seq

xcore vref_hi vref_lo ibias code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 trim4 trim5 en_bias en_str en_buf pull_dn vout vout vdd vss
+ ondac_core
.ends ondac
