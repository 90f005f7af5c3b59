#!/usr/bin/env bash
# ==============================================================================
# follow.sh  run one signoff sim and show its progress
# ==============================================================================
# usage: benches/follow.sh OUT signoff sim ... --out OUT
set -uo pipefail
out=$1
shift
mkdir -p "$(dirname "$out")"
log="$out.log"

"$@" > "$log" 2>&1 &
pid=$!
echo "running: $*"
echo "output: $log, run folder $out"

# The bench writes progress.log into its run folder once signoff has laid it out.
progress=""
while kill -0 "$pid" 2>/dev/null && [ -z "$progress" ]; do
    sleep 5
    progress=$(find "$out" -name progress.log 2>/dev/null | head -n 1)
done
[ -n "$progress" ] && tail -n +1 -F --pid="$pid" "$progress" 2>/dev/null

wait "$pid"
status=$?
cat "$log"
exit $status
