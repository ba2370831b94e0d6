#!/bin/sh
# Stand-in for ngspice in the tests of astavi simulate: runs the real ngspice, named by REAL_NGSPICE,
# and on its first call cuts the log where candidate 1 begins and exits 139, as a crash of that
# candidate would leave it. Later calls run unchanged.
"$REAL_NGSPICE" "$@"
code=$?
log=""
previous=""
for argument in "$@"; do
    [ "$previous" = "-o" ] && log="$argument"
    previous="$argument"
done
marker="$(dirname "$0")/stopped_once"
if [ ! -e "$marker" ] && grep -q "astavi: candidate 1 begins" "$log"; then
    touch "$marker"
    sed -i '/astavi: candidate 1 begins/q' "$log"
    exit 139
fi
exit $code
