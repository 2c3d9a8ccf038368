#!/usr/bin/env bash
# env_if in Icarus: the self-checking testbench around the amplitude model, then the reset test
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${1:-$root/build/logic}
mkdir -p "$out"

die() {
  echo "logic: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || die "$tool is not installed"
done
rtl=$root/rtl/env_if.sv
model=$root/model/polar_pa_model.sv
tables=$root/tests/cases/logic_tables.txt
words=$root/benches/phase_words.inc
for file in "$rtl" "$model" "$tables" "$words" "$root"/benches/logic/env_if_tb.sv "$root"/benches/logic/env_if_reset_tb.sv; do
  [ -f "$file" ] || die "missing $file"
done

# Every warning is on, and any message from the compiler fails the bench
compile() {
  local name=$1
  shift
  if ! iverilog -g2012 -Wall -s "$name" -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log" >&2
    die "$name does not compile"
  fi
  if [ -s "$out/$name.compile.log" ]; then
    cat "$out/$name.compile.log" >&2
    die "$name compiles with warnings"
  fi
}

# Only the figure goes to stdout; the failed checks go to stderr
run() {
  local name=$1 figure=$2
  shift 2
  if ! vvp -n "$out/$name.vvp" "$@" > "$out/$name.log" 2>&1; then
    tail -n 20 "$out/$name.log" >&2
    die "$name stopped with an error"
  fi
  grep -E '^(FAIL|UNKNOWN) ' "$out/$name.log" | head -n 20 >&2 || true
  local lines
  lines=$(grep -E "^$figure = [0-9]+$" "$out/$name.log" || true)
  [ -n "$lines" ] && [ "$(wc -l <<< "$lines")" -eq 1 ] || die "$name did not print one '$figure = N'"
  echo "$lines"
}

compile env_if_tb "$root/benches/logic/env_if_tb.sv" "$rtl" "$model"

# The default words are read strictly: a copy with one word missing and a copy with one garbled
# must both stop the bench with its reader's message
refuse() {
  local name=$1 edit=$2 message=$3
  local copy=$out/words_$name.inc log=$out/words_$name.log
  sed "$edit" "$words" > "$copy"
  cmp -s "$words" "$copy" && die "the $name copy of $words is unchanged"
  if vvp -n "$out/env_if_tb.vvp" "+tables=$tables" "+words=$copy" > "$log" 2>&1; then
    die "env_if_tb ran on $copy"
  fi
  grep -q "$message" "$log" || die "env_if_tb stopped on $copy without saying '$message' (see $log)"
}
refuse missing 's/ *pd_word_9=[^ ]*//' "pd_word_9 is missing"
refuse garbled 's/pd_word_4=[^ ]*/pd_word_4=0x1f/' "pd_word_4 is '0x1f', not a whole number"

run env_if_tb failures "+tables=$tables" "+words=$words"

compile env_if_reset_tb "$root/benches/logic/env_if_reset_tb.sv" "$rtl"
run env_if_reset_tb reset_x
