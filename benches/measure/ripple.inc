* ------------------------------------------------------------------------------
* ripple.inc  component at the ripple frequency, rejection
* ------------------------------------------------------------------------------
* Reads signal, reference, ripple_freq, window_from and window_to; sets
* signal_ripple and reference_ripple, the amplitudes of each vector's
* component at ripple_freq, and rejection_db, reference over signal. The
* window must hold whole ripple periods. A straight line through the means of
* its first and last period is taken off each vector first, so that a slow
* settling tail does not leak into the component. The working vectors are
* cleared for each vector in turn, because a failed meas or let keeps the
* value of the one before.

.control
let ripple_period = 1 / ripple_freq
let ripple_span = window_to - window_from
let first_to = window_from + ripple_period
let last_from = window_to - ripple_period
let ripple_mid = (window_from + window_to) / 2
let ripple_cos = cos(2 * pi * ripple_freq * time)
let ripple_sin = sin(2 * pi * ripple_freq * time)

foreach vector signal reference
  unlet slope flat cos_part sin_part cos_sum sin_sum
  meas tran {$vector}_first avg $vector from=$&window_from to=$&first_to
  meas tran {$vector}_last avg $vector from=$&last_from to=$&window_to
  let slope = ({$vector}_last - {$vector}_first) / (ripple_span - ripple_period)
  let flat = $vector - slope * (time - ripple_mid)
  let cos_part = flat * ripple_cos
  let sin_part = flat * ripple_sin
  meas tran cos_sum integ cos_part from=$&window_from to=$&window_to
  meas tran sin_sum integ sin_part from=$&window_from to=$&window_to
  let {$vector}_ripple = 2 / ripple_span * sqrt(cos_sum^2 + sin_sum^2)
end

let rejection_db = 20 * log10(reference_ripple / signal_ripple)
.endc
