#!/bin/sh
# ------------------------------------------------------------------------------
# crossings.sh  benches at the corner crossings, outside CI
# ------------------------------------------------------------------------------
# Runs each bench at every crossing of runs/crossings.toml, four at a time, and
# keeps each printout in build/crossings/BENCH_CORNER.log. A failed run ends
# the script with status 1 once the rest have finished.

CORNERS="ff_hot_lowv ss_cold_highv sf_hot sf_cold fs_hot fs_cold ss_passives_low"
BENCHES=${*:-detect settle loop function drift startup}
mkdir -p build/crossings

for bench in $BENCHES; do
  for corner in $CORNERS; do
    echo "$bench $corner"
  done
done | xargs -P 4 -L 1 sh -c '
  signoff sim runs/crossings.toml "$0" --corner "$1" \
    --out "build/crossings/$0_$1" > "build/crossings/$0_$1.log" 2>&1 ||
    { echo "FAIL $0 at $1"; exit 1; }'
status=$?

grep -h "^row " build/crossings/*.log
[ $status -eq 0 ] || echo "FAIL one or more crossing runs failed"
exit $status
