headroom measurement, each margin lowest in turn
* ------------------------------------------------------------------------------
* headroom_orders.sp  known margins, the least moved between them
* ------------------------------------------------------------------------------
* From 1 us to 2 us: hold_a dips to 0.30 V at 1.5 us, hold_b to 0.32 V at
* 1.2 us, the supply at 1.4 V, the tail at 1.0 V, the stage at 0.75 V and
* the mirror at 0.70 V. Margins: tails 100 mV, OTA tail 250 mV, pair stage
* 150 mV, pair mirror 200 mV.
* The dips outside the window (0.1 V at 0.5 us) must not count. A second
* run raises the holds by 0.2 V and swaps the stage and mirror (least 150 mV,
* the mirror's), a third sets the stage at 0.87 V (least 30 mV, the stage's),
* and a fourth drops the supply to 1.21 V (least 60 mV, the OTA tail's).

.param tail = 1.0
.param stage = 0.75
.param mirror = 0.70
va  a 0 pwl(0 0.4 0.5u 0.1 0.9u 0.4 1.5u 0.30 1.9u 0.4 2.5u 0.1 3u 0.4)
vb  b 0 pwl(0 0.4 1.2u 0.32 1.4u 0.4 3u 0.4)
vsu su 0 1.4
vt  t 0 {tail}
vs  s 0 {stage}
vm  m 0 {mirror}

.control
set num_threads=1
tran 1n 3u
let hold_a = v(a)
let hold_b = v(b)
let supply = v(su)
let pair_tail = v(t)
let pair_stage = v(s)
let pair_mirror = v(m)
let window_from = 1u
let window_to = 2u
.endc
.include benches/measure/headroom.inc
.control
print margin_tails margin_ota_tail margin_pair_stage margin_pair_mirror headroom_mv
let hold_a = v(a) + 0.2
let hold_b = v(b) + 0.2
let pair_stage = v(m)
let pair_mirror = v(s)
.endc
.include benches/measure/headroom.inc
.control
let swapped_mv = headroom_mv
let swapped_stage = margin_pair_stage
print swapped_mv swapped_stage
let pair_stage = v(s) + 0.12
let pair_mirror = v(m)
.endc
.include benches/measure/headroom.inc
.control
let stage_mv = headroom_mv
print stage_mv
let pair_stage = v(s)
let supply = v(su) - 0.19
.endc
.include benches/measure/headroom.inc
.control
let supply_mv = headroom_mv
print supply_mv
.endc
.end
