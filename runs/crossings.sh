#!/bin/sh
# ------------------------------------------------------------------------------
# crossings.sh  benches at the corner crossings, outside CI
# ------------------------------------------------------------------------------
# Runs each bench at every crossing of runs/crossings.toml, four at a time, and
# keeps each printout in build/crossings/NAME_CORNER.log. A run that fails
# (signoff sim's status above 1; 1 is a missed row, which is printed) ends the
# script with status 1 once the rest have finished.
#
# With --wide it runs the wide mode's rows (detect with wide high at 120, 200,
# 400 and 600 mV, and loop with wide high at 400 mV) and the psrr bench, and
# writes runs/crossings_wide.md from their run folders.

CORNERS="ff_hot_lowv ss_cold_highv sf_hot sf_cold fs_hot fs_cold ss_passives_low"
checkout=$(python3 -c 'from model.spice import revision; print(revision())') ||
  { echo "FAIL no checkout name from model.spice.revision"; exit 1; }

if [ "$1" = "--wide" ]; then
  JOBS="detect_wide detect --at amp=0.12,0.2,0.4,0.6 --at freq=2.4e9 --at wide=1
loop_wide loop --at amp=0.4 --at wide=1
psrr psrr"
else
  JOBS=$(for bench in ${*:-detect settle loop function drift startup}; do echo "$bench $bench"; done)
fi
mkdir -p build/crossings

# xargs -L joins a line that ends in a blank to the next, so none may
echo "$JOBS" | while read -r name bench arguments; do
  for corner in $CORNERS; do
    echo "$name $corner $bench $arguments" | sed 's/ *$//'
  done
done | xargs -P 4 -L 1 sh -c '
  name=$0 corner=$1 bench=$2; shift 2
  rm -rf "build/crossings/${name}_$corner"
  signoff sim runs/crossings.toml "$bench" --corner "$corner" "$@" \
    --out "build/crossings/${name}_$corner" > "build/crossings/${name}_$corner.log" 2>&1
  [ $? -le 1 ] || { echo "FAIL $name at $corner"; exit 1; }'
status=$?

echo "$JOBS" | while read -r name rest; do
  for corner in $CORNERS; do grep -h "^row " "build/crossings/${name}_$corner.log"; done
done
if [ "$1" = "--wide" ]; then
  python3 runs/crossings.py build/crossings "$checkout" || status=1
fi
[ $status -eq 0 ] || echo "FAIL one or more crossing runs failed"
exit $status
