#!/usr/bin/env bash
# Runs every deck in tests/cases. A deck passes when ngspice exits 0 and prints at least one
# "check NAME pass" and no "check NAME fail"; a deck whose title ends in "(must fail)" passes
# when ngspice exits non-zero. Decks listed in tests/known_misses are reported, not counted.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
spiceinit="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
[ -f "$spiceinit" ] || { echo "no $spiceinit"; exit 2; }
command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 2; }

misses=""
[ -f "$root/tests/known_misses" ] && misses=$(grep -v '^#' "$root/tests/known_misses" | awk '{print $1}')

passed=0
failed=0
missed=0
for deck in "$root"/tests/cases/*.sp; do
  name=$(basename "$deck" .sp)
  work=$(mktemp -d)
  cp "$spiceinit" "$work/.spiceinit"
  (cd "$work" && PDK=ihp-sg13g2 timeout 600 ngspice -b "$deck" >run.log 2>&1)
  rc=$?
  title=$(head -n 1 "$deck")
  verdict=fail
  if [[ $title == *"(must fail)" ]]; then
    [ "$rc" -ne 0 ] && [ "$rc" -ne 124 ] && verdict=pass
  else
    good=$(grep -c '^check [A-Za-z0-9_]* pass$' "$work/run.log")
    bad=$(grep -c '^check [A-Za-z0-9_]* fail$' "$work/run.log")
    [ "$rc" -eq 0 ] && [ "$good" -gt 0 ] && [ "$bad" -eq 0 ] && verdict=pass
  fi
  if [ "$verdict" = pass ]; then
    passed=$((passed + 1))
    echo "pass  $name"
  elif grep -qx "$name" <<<"$misses"; then
    missed=$((missed + 1))
    echo "miss  $name (listed in tests/known_misses)"
  else
    failed=$((failed + 1))
    echo "FAIL  $name (exit $rc), log follows"
    tail -n 30 "$work/run.log"
  fi
  rm -rf "$work"
done
echo "known misses: $missed"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
