.. ----------------------------------------------------------------------------
.. flat_probe_names.rst  detect bench failed on the schematic
.. ----------------------------------------------------------------------------

Detect bench failed on the schematic
====================================

**Seen.** After the detect bench gained its headroom figure, ``signoff sim
signoff/peaksense.toml detect --schematic`` stopped with the OTA's inner
nets missing, so runs/stretch.sh could not run. runs/wide_headroom.sh had
worked round it by editing the bench in its copies.

**Cause.** The bench probed the OTA's tail, stage and mirror by the macro's
flat extracted names (xdut.xota_tail), which exist only in the extraction.

**Fix.** The bench probes them as in the schematic (xdut.xota.tail), which
signoff maps onto the flat extraction. On the extraction the figures are
unchanged (tt, 120 mV, wide high: headroom -30.427 mV both ways, signoff sim
at commit 11eed84), the schematic run works again, and the workaround in
runs/wide_headroom.sh is gone.
