#!/usr/bin/env bash
# ==============================================================================
# signoff_all.sh  whole sign-off of every configuration
# ==============================================================================
set -uo pipefail
status=0

for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    log="build/$(basename "$config" .toml).signoff.log"
    mkdir -p build
    signoff run "$config" 2>&1 | tee "$log"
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
