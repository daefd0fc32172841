#!/bin/sh
# ---------------------------------------------------------------------------
# run_crossings.sh : block benches at every crossed corner, outside CI
# ---------------------------------------------------------------------------
config=crossings/tobkick_crossings.toml
out=build/crossings
benches="rn chirp driver bias slicer pull"
corners="ff_1v62_85 ff_1v98_m40 ss_1v98_85 ss_passives_low ff_passives_high"

mkdir -p $out
: > $out/cpu.csv

# one signoff sim at a time
for bench in $benches; do
  for corner in $corners; do
    log=$out/$bench.$corner.log
    /usr/bin/time -f %U -o $out/$bench.$corner.cpu \
      signoff sim $config $bench --corner $corner --samples 0 > $log 2>&1
    status=$?
    echo "$bench,$corner,$status,$(tail -n 1 $out/$bench.$corner.cpu)" >> $out/cpu.csv
    cp build/signoff/tobkick_crossings.sim.$bench/spec/values.csv \
      $out/$bench.$corner.values.csv 2>/dev/null
  done
done
