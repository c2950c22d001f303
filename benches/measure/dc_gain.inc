* ------------------------------------------------------------------------------
* dc_gain.inc  DC gain at an output level
* ------------------------------------------------------------------------------
* Reads excess (output less its target level, over a DC sweep of the
* non-inverting input). Sets input_at, slope_at and gain_db. gain_db is left
* unset for a falling output, so an inverted amplifier prints no gain.

.control
let slope = deriv(excess)
meas dc input_at when excess = 0
meas dc slope_at find slope at = input_at
if slope_at > 0
  let gain_db = db(slope_at)
end
.endc
