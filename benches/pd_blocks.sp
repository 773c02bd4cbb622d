ONDAC power-down current by block
* ==========================================================================
* pd_blocks.sp    power-down supply current of each block
* ==========================================================================
.include ../ip/ondac.spice
.include fixture.spice

* --------------------------------------------------------------------------
* Supplies, references and bias
* --------------------------------------------------------------------------
* Each block of the core takes vdd through its own 0 V source. The blocks
* are wired as in ondac_core.
vvdd   vdd     0 {vdd}
vpg    vdd     vdd_pg   0
vrail  vdd_g   vdd_seq  0
vinv   vdd     vdd_inv  0
vstr   vdd     vdd_str  0
vtree  vdd     vdd_tree 0
vota   vdd     vdd_ota  0
vbias  vdd     vdd_bias 0
vdrv   vdrv    0 {vdd}
vhi    hi_src  0 {vref_hi}
rhi    hi_src  vref_hi {rref}
vlo    lo_src  0 {vref_lo}
rlo    lo_src  vref_lo {rref}
xib    ibias_m vdrv bench_ibias
vib    ibias_m ibias 0

* --------------------------------------------------------------------------
* Power-down at code 32, clock low
* --------------------------------------------------------------------------
vclk   clk_s 0 0
vpd    pd_s  0 {vdd}
vd5    d5_s  0 {vdd}
vd0    dlo_s 0 0

rclk   clk_s clk  {rpin}
rpd    pd_s  pd   {rpin}
rd0    dlo_s d0   {rpin}
rd1    dlo_s d1   {rpin}
rd2    dlo_s d2   {rpin}
rd3    dlo_s d3   {rpin}
rd4    dlo_s d4   {rpin}
rd5    d5_s  d5   {rpin}

* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------
xpg    pd vdd_g seq_pd en_bias_seq en_str_seq en_buf_seq
+ en_bias en_str en_buf ready c0 c1 c2 c3 c4 c5 pull_dn_seq pull_dn vdd_pg 0 ondac_pgate
xseq   clk seq_pd d0 d1 d2 d3 d4 d5 c0 c1 c2 c3 c4 c5
+ en_bias_seq en_str_seq en_buf_seq pull_dn_seq ready vdd_seq 0 ondac_seq
xinv   en_str_b en_str vdd_inv 0 sg13g2_inv_1
xstr   vref_hi vref_lo en_str_b
+ t1  t2  t3  t4  t5  t6  t7  t8  t9  t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd_str 0 ondac_string
xtree  vref_lo
+ t1  t2  t3  t4  t5  t6  t7  t8  t9  t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ c0 c1 c2 c3 c4 c5 vsel vdd_tree 0 ondac_tree
* Trim pins at code 32, no trim
vtrim  trim_on 0 {vdd}
xota   vsel vout vout vbn en_buf pull_dn 0 0 0 0 0 trim_on vdd_ota 0 ondac_ota
xbias  ibias vbn vout en_bias en_buf pull_dn vdd_bias 0 ondac_bias
cload  vout 0 {cload}

* --------------------------------------------------------------------------
* Figures, nA from vdd and the pins
* --------------------------------------------------------------------------
.control
op
* In power-down the header's leakage flows into the rail discharge, inside
* the power gate, and the sequencer's rail sits at vss.
let seq_na    = i(vrail) * 1e9
let gate_na   = (i(vpg) - i(vrail)) * 1e9
let pin_na    = (abs(i(vpd)) + abs(i(vclk)) + abs(i(vd5)) + abs(i(vd0))) * 1e9
let string_na = (i(vstr) + i(vinv)) * 1e9
let tree_na   = i(vtree) * 1e9
let ota_na    = i(vota) * 1e9
let bias_na   = (i(vbias) + i(vib)) * 1e9
let ref_na    = (abs(i(vhi)) + abs(i(vlo))) * 1e9
let total_na  = seq_na + gate_na + pin_na + string_na + tree_na + ota_na + bias_na + ref_na
echo "seq_na = $&seq_na"
echo "gate_na = $&gate_na"
echo "pin_na = $&pin_na"
echo "string_na = $&string_na"
echo "tree_na = $&tree_na"
echo "ota_na = $&ota_na"
echo "bias_na = $&bias_na"
echo "ref_na = $&ref_na"
echo "total_na = $&total_na"
.endc
.end
