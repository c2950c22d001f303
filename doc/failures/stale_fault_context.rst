.. ----------------------------------------------------------------------------
.. stale_fault_context.rst  planted faults stopped applying
.. ----------------------------------------------------------------------------

Planted faults stopped applying after the rectifier changed
===========================================================

**Seen.** Once the rectifier gained its switched replica fingers,
tests/faults/replica_tail_doubled.patch no longer applied to
cells/rectifier.sch, and tests/faults/replica_width.patch no longer applied
to layout/rectifier.tcl (``git apply --check`` and ``patch -p1 --dry-run``
at commit a46bd98 and after the layout merge), and a fault whose patch does
not apply cannot be caught.

**Cause.** A fault patch carries the lines round its change as context. The
first hunk leaned on the text beside M2, which had been reworded, and the
second on the M1 fingers next to each M2 finger, where the M2W fingers now
sit.

**Fix.** M2's text was left as it was, and the layout hunks of
replica_width, m1_finger_to_s2, replica_tail_doubled and vss_pin_metal1 were
written again against the new finger order and line numbers. Every patch in
tests/faults/ now applies with no fuzz, and the release run at commit
b63decb caught all three of the detector's faults (replica_width at -25.0%,
replica_tail_doubled at a tail ratio of 2.00, wide_switch_gate at -9.16%).
