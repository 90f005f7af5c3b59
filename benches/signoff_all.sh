#!/usr/bin/env bash
# ==============================================================================
# signoff_all.sh  whole sign-off of every configuration
# ==============================================================================
set -uo pipefail
status=0
mkdir -p build

# The configurations run side by side, because the short ones (the drawn
# cells) would otherwise wait for the long models run. Each log is printed
# whole once its run has ended.
configs=()
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    configs+=("$config")
    signoff run "$config" > "build/$(basename "$config" .toml).signoff.log" 2>&1 &
done
wait

# verdicts
for config in "${configs[@]}"; do
    log="build/$(basename "$config" .toml).signoff.log"
    cat "$log"
    verdict=$(tail -n 1 "$log")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) echo "$config: $verdict"; status=1 ;;
    esac
done

# open items
echo
echo "signoff/pending:"
cat signoff/pending
exit $status
