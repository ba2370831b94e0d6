#!/bin/sh
# Stand-in for ngspice in the tests of astavi simulate: writes garbled_batch.txt as its log and exits 0
here=$(dirname "$0")
while [ $# -gt 0 ]; do
    if [ "$1" = "-o" ]; then cp "$here/garbled_batch.txt" "$2"; shift; fi
    shift
done
exit 0
