#!/bin/sh
# ------------------------------------------------------------------------------
# netlists.sh  every MOSFET in the leaf netlists carries junction areas
# ------------------------------------------------------------------------------
# ngspice sets a missing ad, as, pd or ps to zero without a word, which drops
# the junction capacitance from every simulation.

status=0
[ $# -gt 0 ] || { echo "FAIL no netlists given"; exit 1; }
for netlist in "$@"; do
  if [ ! -s "$netlist" ]; then
    echo "FAIL $netlist is missing or empty"
    status=1
    continue
  fi
  devices=$(grep -ciE '^x\S+ .*sky130_fd_pr__[np]fet' "$netlist")
  if [ "$devices" -eq 0 ]; then
    echo "FAIL $netlist has no MOSFET"
    status=1
    continue
  fi
  # a device card and its continuation lines, joined
  missing=$(awk '/^\+/ { line = line " " substr($0, 2); next }
                 { if (line != "") print line; line = $0 }
                 END { if (line != "") print line }' "$netlist" |
            grep -iE '^x\S+ .*sky130_fd_pr__[np]fet' |
            grep -viE ' ad=.* as=.* pd=.* ps=' | awk '{ print $1 }')
  if [ -n "$missing" ]; then
    echo "FAIL $netlist: no junction areas on" $missing
    status=1
  else
    echo "pass $netlist: $devices MOSFETs with junction areas"
  fi
done
exit $status
