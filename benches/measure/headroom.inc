* ------------------------------------------------------------------------------
* headroom.inc  least saturation margin of tails and OTA pair
* ------------------------------------------------------------------------------
* Reads hold_a and hold_b (the rectifier's hold nodes), supply, pair_tail,
* pair_stage and pair_mirror (the OTA input pair's source and drains),
* window_from and window_to; sets margin_tails, margin_ota_tail,
* margin_pair_stage and margin_pair_mirror, each the least over the window,
* and headroom_mv, the least of the four in mV. The rectifier tails need
* 0.2 V, the OTA tail 0.15 V and each pair device 0.1 V.

.control
let hold_low = (hold_a + hold_b - abs(hold_a - hold_b)) / 2
let tails_wave = hold_low - 0.2
let ota_tail_wave = supply - pair_tail - 0.15
let pair_stage_wave = pair_tail - pair_stage - 0.1
let pair_mirror_wave = pair_tail - pair_mirror - 0.1
meas tran margin_tails min tails_wave from=$&window_from to=$&window_to
meas tran margin_ota_tail min ota_tail_wave from=$&window_from to=$&window_to
meas tran margin_pair_stage min pair_stage_wave from=$&window_from to=$&window_to
meas tran margin_pair_mirror min pair_mirror_wave from=$&window_from to=$&window_to
compose margins values ($&margin_tails) ($&margin_ota_tail) ($&margin_pair_stage) ($&margin_pair_mirror)
let headroom_mv = 1000 * vecmin(margins)
.endc
