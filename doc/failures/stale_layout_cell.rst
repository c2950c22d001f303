.. ----------------------------------------------------------------------------
.. stale_layout_cell.rst  a rebuilt layout drew over the previous one
.. ----------------------------------------------------------------------------

Layout rebuilt over an old cell
===============================

**Seen.** While the rectifier and OTA were drawn, a rebuild by make drew the
new devices on top of the previous run's, and another rebuild wrote a GDS
without the device cells. Magic ended with status 0 both times, and make
then treated the broken GDS as up to date.

**Cause.** The scripts begin with load CELL, which reads back a CELL.mag left
in build/layout by an earlier run. That file names generated device cells
that were never saved, so Magic either kept the old shapes or could not
find the devices. The rule only removed the old GDS.

**Fix.** The rule removes CELL.gds and CELL.mag before Magic starts, fails
when the log holds a Tcl error, and fails when no GDS was written. Each
script also deletes its CELL.mag, so that it starts from an empty cell when
run by hand.
