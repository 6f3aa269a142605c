#!/bin/sh
# Offset-trim logic through the stock OpenROAD flow: slack at the slow and fast corners, and routing violations.
set -eu
root=$(pwd)
run=${SIGNOFF_DIR:-$(mktemp -d)}
sh "$root/flow/run.sh" "$run/flow" > "$run/trim_flow.log"

# every figure must be there before any is printed
figures=""
for name in slow_setup_ns slow_hold_ns fast_setup_ns fast_hold_ns route_violations; do
  line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$run/trim_flow.log" || true)
  if [ -z "$line" ] || [ "$(echo "$line" | wc -l)" -ne 1 ]; then
    echo "no single $name line in $run/trim_flow.log" >&2
    exit 1
  fi
  figures="$figures$line
"
done
printf '%s' "$figures"
