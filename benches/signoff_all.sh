#!/usr/bin/env bash
# ==============================================================================
# signoff_all.sh  whole sign-off of every configuration
# ==============================================================================
set -uo pipefail
status=0
mkdir -p build
start=$(date +%s)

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

# times must run in this shell, not in a pipe or substitution, to count the children
times > build/signoff.times
cpu=$(awk 'NR == 2 {
    split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "%.1f", (user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]) / 60 }' build/signoff.times)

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

echo
echo "sign-off: $cpu CPU min, $(( ($(date +%s) - start) / 60 )) min wall on $(nproc) cores"

# open items
echo
echo "signoff/pending:"
cat signoff/pending
exit $status
