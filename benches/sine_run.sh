#!/usr/bin/env bash
# Transistor sine at tt, recorded in a text file
set -u
record=${1:?record clocks}
cycles=${2:?cycles}
result=${3:?result file}
out=${4:-build/sine}

# 16 clocks ahead of the record cover the settling clocks of the post script
clocks=$((record + 16))
command=(signoff sim signoff/vindsm.toml mod_sine --corner tt -j 1 --out "$out"
         --at shape=1 --at amplitude=0.3 --at "cycles=$cycles" --at "record=$record" --at "clocks=$clocks")
started=$(date -u +"%Y-%m-%d %H:%M UTC")
commit=$(git rev-parse --short HEAD)
if [ -n "$(git status --porcelain --untracked-files=no)" ]; then
    commit="$commit with uncommitted changes"
fi

# Run the bench
echo "sine: ${command[*]}"
mkdir -p "$out"
"${command[@]}" > "$out.log" 2>&1
status=$?
echo "sine: signoff sim exited with $status"

# Collect the post script's figures
post=$(cat "$out"/spec/mod_sine/*/post.log 2>/dev/null | grep -E '^(error: |[a-z_0-9]+ = )')
if [ $status -eq 0 ] && ! echo "$post" | grep -q '^sndr_db = '; then
    status=1
fi
if [ $status -eq 0 ]; then
    outcome="SNDR measured"
else
    outcome="failed (signoff sim exit status or no sndr_db), see $out.log"
fi

# Write the record
{
    echo "Transistor sine of the whole modulator, written by make sine (benches/sine_run.sh)"
    echo
    echo "command: ${command[*]}"
    echo "started: $started"
    echo "finished: $(date -u +"%Y-%m-%d %H:%M UTC")"
    echo "commit: $commit"
    echo "corner: tt"
    echo "input: 0.3 V peak differential (-6 dBFS), $cycles cycles in the last $record of $clocks clocks"
    echo "outcome: $outcome"
    echo
    echo "${post:-no figures printed}"
} > "$result"
cat "$result"
exit $status
