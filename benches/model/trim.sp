ONDAC model bench: follower output against the trim code
* ==========================================================================
* trim.sp    follower and bias at code 32, all 64 trim codes
* ==========================================================================
.include header.spice
.include cells.spice
.include fixture.spice

.param v_mid = {vref_lo + 32*(vref_hi - vref_lo)/64}

* --------------------------------------------------------------------------
* Supplies, bias and enables
* --------------------------------------------------------------------------
vvdd   vdd   0 {vdd}
vdrv   vdrv  0 {vdd}
xib    ibias vdrv bench_ibias

ven1   en_bias_s 0 {vdd}
ven2   en_buf_s  0 {vdd}
ven3   pull_dn_s 0 0
ren1   en_bias_s en_bias {rpin}
ren2   en_buf_s  en_buf  {rpin}
ren3   pull_dn_s pull_dn {rpin}

* --------------------------------------------------------------------------
* Trim code sweep
* --------------------------------------------------------------------------
* The swept index steps through the trim codes in Gray order, so one unit
* group switches a step, as in the inl bench.
vindex index 0 0
.func bit(n)  {floor(floor(v(index) + 0.5) / 2**n) - 2*floor(floor(v(index) + 0.5) / 2**(n+1))}
.func gray(n) {bit(n) + bit(n+1) - 2*bit(n)*bit(n+1)}
bcode  trim 0 v = {gray(0) + 2*gray(1) + 4*gray(2) + 8*gray(3) + 16*gray(4) + 32*gray(5)}
bt0    trim0 0 v = {vdd} * gray(0)
bt1    trim1 0 v = {vdd} * gray(1)
bt2    trim2 0 v = {vdd} * gray(2)
bt3    trim3 0 v = {vdd} * gray(3)
bt4    trim4 0 v = {vdd} * gray(4)
bt5    trim5 0 v = {vdd} * gray(5)

* --------------------------------------------------------------------------
* Source, follower and load
* --------------------------------------------------------------------------
vin    vin 0 {v_mid}
xota   vin vout vout vbn en_buf pull_dn trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 ondac_ota
xbias  ibias vbn vout en_bias en_buf pull_dn vdd 0 ondac_bias
cload  vout 0 {cload}

* Tight tolerances: a trim step is near 0.6 mV.
.option reltol=1e-6 vntol=1e-8
.dc vindex 0 63 1

.control
set wr_singlescale
set wr_vecnames
run
let trim = v(trim)
let level = v(vout)
wrdata trim.dat trim level
.endc
.end
