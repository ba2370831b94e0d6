#!/bin/sh
# Stand-in for ngspice in the tests of the current check: prints a figure it did not compute and exits 1
echo "supply_ma = 1.0"
exit 1
