.. ----------------------------------------------------------------------------
.. wholly_blocked_pin.rst  integration bench stopped on a fully covered pin
.. ----------------------------------------------------------------------------

Integration bench stopped on a wholly blocked pin
=================================================

**Seen.** With the planted fault tests/faults/vss_pin_metal1.patch applied,
the integration bench's first cut printed no figure. pdngen stopped with
"[ERROR PDN-0006] vss on met1 is blocked by obstructions on met2, met4 for
detector", and the bench, which fails on any OpenROAD error but PSM-0069,
exited non-zero (python3 -m integrate.bench on the patched copy's LEF,
during this work). signoff would then score the row as an error, which does
not count as the fault caught.

**Cause.** On the old LEF the metal1 pins were partly clear, so pdngen warned
with PDN-0007 and went on. With the metal4 strap drawn but no longer a pin,
Magic writes the strap as metal4 obstruction over the whole metal1 strip,
and pdngen treats a wholly covered pin as an error of its own, PDN-0006,
before it builds any grid.

**Fix.** pdngen runs under catch. On PDN-0006 naming the macro's instance the
bench counts the pin as blocked, rebuilds the grid without the macro grid
and runs both power checks, which then list the macro's pins left
unconnected. Any other pdngen failure, or PDN-0006 for another instance,
still fails the bench (tests/test_integrate.py). The fault is caught by
supply_reached with 4 unconnected lines (signoff run signoff/macro.toml at
commit 8404729).
