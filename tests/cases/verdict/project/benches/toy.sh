#!/bin/sh
# toy bench: reads signoff's netlist, then prints the figure it is given
grep -q subckt "$SIGNOFF_NETLIST" || exit 1
echo "height_error_mv = $1"
