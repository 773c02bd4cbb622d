ONDAC temperature switch: option temp inside one run, one mismatch sample
* ==========================================================================
* temp_switch.sp    device temperature and mismatch across option temp
* ==========================================================================

* A matched pair of diode-connected NMOS and one rhigh unit, read at the
* corner's temperature, at 27 C after option temp, and at the corner again.
* The pair's difference is its mismatch. Run at a corner and again with
* --at temp=27, both with samples, and compare the figures at 27 C.

* --------------------------------------------------------------------------
* Devices
* --------------------------------------------------------------------------
ia     0 gate_a 1u
ib     0 gate_b 1u
xma    gate_a gate_a 0 0 sg13_lv_nmos w=3.5u l=4u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xmb    gate_b gate_b 0 0 sg13_lv_nmos w=3.5u l=4u ad=1.19p as=1.19p pd=7.68u ps=7.68u
ir     0 rtop 1u
xr     rtop 0 0 rhigh w=1u l=1.5u

.control
set corner_temp = $temp

* Figures live in the constant plot, made before the first analysis
let vgs_start_mv  = 0
let vgs_room_mv   = 0
let vgs_back_mv   = 0
let pair_start_uv = 0
let pair_room_uv  = 0
let pair_back_uv  = 0
let rhigh_start_kohm = 0
let rhigh_room_kohm  = 0
let rhigh_back_kohm  = 0

* --------------------------------------------------------------------------
* Corner, 27 C, corner again
* --------------------------------------------------------------------------
op
let vgs_start_mv     = v(gate_a) * 1e3
let pair_start_uv    = (v(gate_a) - v(gate_b)) * 1e6
let rhigh_start_kohm = v(rtop) * 1e-3 / 1e-6

option temp = 27
op
let vgs_room_mv      = v(gate_a) * 1e3
let pair_room_uv     = (v(gate_a) - v(gate_b)) * 1e6
let rhigh_room_kohm  = v(rtop) * 1e-3 / 1e-6

option temp = $corner_temp
op
let vgs_back_mv      = v(gate_a) * 1e3
let pair_back_uv     = (v(gate_a) - v(gate_b)) * 1e6
let rhigh_back_kohm  = v(rtop) * 1e-3 / 1e-6

print vgs_start_mv pair_start_uv rhigh_start_kohm
print vgs_room_mv pair_room_uv rhigh_room_kohm
print vgs_back_mv pair_back_uv rhigh_back_kohm
.endc
.end
