#!/bin/sh
# Stand-in for signoff in the tests of make schematic-values: for "signoff sim CONFIG BENCH ...", it writes
# a values.csv of one line where signoff sim writes it, prints STAND_IN_LINE and exits with STAND_IN_STATUS
bench=$3
mkdir -p "build/signoff/balun_lna.sim.$bench/spec"
printf 'row,where,value,unit,netlist\n%s_figure,tt,1.0,dB,schematic\n' "$bench" > "build/signoff/balun_lna.sim.$bench/spec/values.csv"
[ -n "$STAND_IN_LINE" ] && echo "$STAND_IN_LINE"
exit "$STAND_IN_STATUS"
