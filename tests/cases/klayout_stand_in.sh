#!/bin/sh
# Stand-in for klayout that records its temporary folders

# Find the GDS path among the -rd arguments
out=
for argument in "$@"; do
    case $argument in
        out=*) out=${argument#out=} ;;
    esac
done

# Write into the temporary folder, as the kit's PCell library does
state=missing
if [ -d "$TMPDIR" ] && echo probe > "$TMPDIR/probe.py"; then
    state=written
fi
printf '%s\t%s\t%s\t%s\n' "$TMPDIR" "$TMP" "$TEMP" "$state" >> "$KLAYOUT_RECORD"

# Hold the folder a while, so that runs at once overlap
sleep "${KLAYOUT_HOLD:-0}"
if [ -n "$KLAYOUT_FAIL" ]; then
    echo "stand-in failed as asked" >&2
    exit 3
fi
printf 'stand-in GDS' > "$out"
