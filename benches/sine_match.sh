#!/usr/bin/env bash
# Transistor sine against the model at tt, recorded in a text file
set -u
result=${1:?result file}
out=${2:-build/sine_match}

# Run the whole modulator on the sine, unless SINE_MATCH_TABLE names the table of an earlier run
transistor=(signoff sim signoff/vindsm.toml mod_sine --corner tt -j 1 --out "$out"
            --at shape=1 --at amplitude=0.3 --at cycles=1 --at record=512 --at clocks=664 --at dither=0)
commit=$(git rev-parse --short HEAD)
if [ -n "$(git status --porcelain --untracked-files=no)" ]; then
    commit="$commit with uncommitted changes"
fi
if [ -z "${SINE_MATCH_TABLE:-}" ]; then
    started=$(date -u +"%Y-%m-%d %H:%M UTC")
    echo "sine_match: ${transistor[*]}"
    "${transistor[@]}" > "$out.log" 2>&1
    status=$?
    {
        echo "command: ${transistor[*]}"
        echo "commit: $commit"
        echo "started: $started"
        echo "finished: $(date -u +"%Y-%m-%d %H:%M UTC")"
        echo "signoff sim exit status: $status (the sine post script's SNDR needs 2048 clocks, so it may fail here)"
    } > "$out/stamp.txt"
    SINE_MATCH_TABLE=$(ls "$out"/spec/mod_sine/tt_*/modulator.txt 2>/dev/null | head -1)
fi
table=${SINE_MATCH_TABLE:-}
if [ -z "$table" ] || [ ! -f "$table" ]; then
    echo "sine_match: no transistor table (${table:-none}), see $out.log"
    exit 1
fi
folder=$(dirname "$table")

# Check that the transistor run went to its end
status=0
if grep -qiE "timestep too small|simulation\(s\) aborted" "$folder/run.log"; then
    echo "sine_match: $folder/run.log reports a stopped run"
    status=1
fi

# Compare with the model on the same input samples
comparison=(signoff sim signoff/vindsm.toml sine_match --corner tt -j 1 --out "$out-model")
echo "sine_match: ${comparison[*]} on $table"
SINE_MATCH_TABLE=$(realpath "$table") "${comparison[@]}" > "$out-model.log" 2>&1 || status=1
printed=$(cat "$out-model"/spec/sine_match/*/run.log "$out-model"/spec/sine_match/*/*.log 2>/dev/null |
          grep -E '^(sine_match: |[a-z_0-9]+ = )' | grep -v ' parameter ' | awk '!seen[$0]++')
if ! echo "$printed" | grep -q '^rms_err_mv = '; then
    status=1
fi

# Write the record
{
    echo "Transistor modulator against the model on a sine, written by make sine-match (benches/sine_match.sh)"
    echo
    echo "Transistor run (tt, -6 dBFS at 10 kHz, 664 clocks)"
    cat "$out/stamp.txt" 2>/dev/null || echo "no stamp of the transistor run in $out"
    echo "table: $table"
    echo
    echo "Comparison"
    echo "command: ${comparison[*]}"
    echo "commit: $commit"
    echo "finished: $(date -u +"%Y-%m-%d %H:%M UTC")"
    if [ $status -eq 0 ]; then echo "outcome: compared"; else echo "outcome: failed, see $out-model.log"; fi
    echo
    echo "${printed:-nothing printed}"
} > "$result"
cat "$result"
exit $status
