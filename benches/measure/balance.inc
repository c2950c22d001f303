* ------------------------------------------------------------------------------
* balance.inc  replica balance against the DC-equivalent input
* ------------------------------------------------------------------------------
* Reads balance (v(s1) - v(s2) over a DC sweep of VO), vb_level and amp_level.
* Sets vo_balance, the first VO at which balance crosses zero, and
* cancel_error_pct, its excess over VB + A in % of A.

.control
meas dc vo_balance when balance = 0
let cancel_error_pct = 100 * (vo_balance - vb_level - amp_level) / amp_level
.endc
