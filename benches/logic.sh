#!/bin/sh
set -u

cd "$(dirname "$0")/.." || exit 1

run_dir=${SIGNOFF_DIR:-build/tb}
log=$run_dir/offset_search_tb.log
params=$run_dir/typ_logic.txt
mkdir -p "$run_dir" || exit 1

# MODEL PARAMETERS

# The comparators take the typ file with a 50 ps integration step in place of its 5 ps, which
# cuts the bench from 932 to 93 s of CPU. The search reads only settled decisions, and both
# steps gave the same 203 codes and the same log.
if [ "$(grep -c '^time_step = ' model/params/typ.txt)" -ne 1 ]; then
  echo "logic: model/params/typ.txt has no single time_step line" >&2
  exit 1
fi
sed 's/^time_step = .*/time_step = 50e-12/' model/params/typ.txt > "$params" || exit 1

# BUILD

if ! make --no-print-directory -s -B -f mk/logic.mk build/tb/offset_search_tb.vvp >&2; then
  echo "logic: testbench did not build" >&2
  exit 1
fi

# SIMULATE

# The testbench and the comparator models read the same parameter file.
if ! vvp -n build/tb/offset_search_tb.vvp +model_params="$params" > "$log" 2>&1; then
  echo "logic: simulation failed, see $log" >&2
  exit 1
fi

# FIGURES

# Each figure must appear exactly once as a whole number, or the run counts as failed.
figure() {
  values=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$log")
  lines=$(grep -c "^$1 =" "$log")
  if [ "$lines" -ne 1 ] || [ -z "$values" ]; then
    echo "logic: no single valid '$1' line in $log" >&2
    exit 1
  fi
  echo "$values"
}

failures=$(figure failures) || exit 1
unknown=$(figure unknown_outputs) || exit 1

grep -E '^(check |  )' "$log" >&2

echo "failures = $failures"
echo "unknown_outputs = $unknown"
