#!/bin/sh
# Stand-in for ngspice in the tests of astavi simulate: writes an empty log and exits 0
while [ $# -gt 0 ]; do
    if [ "$1" = "-o" ]; then : > "$2"; shift; fi
    shift
done
exit 0
