#!/usr/bin/env bash
# The project's test command: the measurement tests, then signoff on every configuration.
set -u
cd "$(dirname "$0")/.."
status=0
logs=$(mktemp -d)
mkdir -p build

start=$SECONDS
python3 -m pytest -q tests || status=1
echo "time pytest: $((SECONDS - start)) s"

# the commit of these runs, for the datasheet
{ printf 'commit %s' "$(git rev-parse --short=7 HEAD)"; git diff --quiet HEAD -- . || printf ' with uncommitted changes'; echo; } > build/signoff_commit.txt

for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  start=$SECONDS
  python3 scripts/cpu_watch.py "build/cpu_$name.csv" -- signoff run "$config" 2>&1 | tee "$logs/$name.log"
  [ "${PIPESTATUS[0]}" -eq 0 ] || status=1
  echo "time signoff run $config: $((SECONDS - start)) s"
done

# The items that failed outright, repeated after the notes so that the end of the log shows them.
for log in "$logs"/*.log; do
  if grep -E '^        (fail|error) ' "$log" | grep -v '\[open: ' > "$log.failed"; then
    echo "failed items of signoff run on $(basename "$log" .log):"
    cat "$log.failed"
  fi
done
grep -h '^simulator cpu: [0-9]* ngspice runs' "$logs"/*.log | awk '{runs += $3; cpu += $6} END {printf "simulator cpu of every signoff run: %d ngspice runs, %d s of user time\n", runs, cpu}'
grep -h '^all cpu: [0-9]* s' "$logs"/*.log | awk '{cpu += $3} END {printf "cpu of every signoff run, every process: %d s of user time\n", cpu}'
rm -rf "$logs"
exit $status
