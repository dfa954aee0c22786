#!/usr/bin/env bash
# Runs layout/check_lub.py on the layouts of tests/cases/lub_layouts.py and compares each verdict.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
python=${PYTHON_EXE:-python3}
"$python" -c 'import klayout.db' 2>/dev/null || { echo "no klayout module in $python"; exit 2; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
"$python" "$root/tests/cases/lub_layouts.py" "$work" >"$work/cases" || { echo "lub_layouts.py failed"; exit 2; }

passed=0
failed=0
while read -r name expected; do
  "$python" "$root/layout/check_lub.py" "$work/$name.gds" >"$work/$name.log" 2>&1
  rc=$?
  verdict=crash
  [ "$rc" -eq 0 ] && grep -q '^LU.b pass: ' "$work/$name.log" && verdict=pass
  [ "$rc" -eq 1 ] && grep -q '^LU.b fail: ' "$work/$name.log" && verdict=fail
  [ "$rc" -eq 2 ] && grep -q '^LU.b error: ' "$work/$name.log" && verdict=error

  # known answer: the stripe is out of reach from 20 um past the tie (x = 19 um) to its far end
  if [ "$name" = stripe_one_tie ] && ! grep -qF 'beyond (19.000, 0.000) to (60.000, 2.000) um' "$work/$name.log"; then
    verdict=wrong-box
  fi

  if [ "$verdict" = "$expected" ]; then
    passed=$((passed + 1))
    echo "pass  $name ($expected)"
  else
    failed=$((failed + 1))
    echo "FAIL  $name: expected $expected, got $verdict (exit $rc), log follows"
    cat "$work/$name.log"
  fi
done <"$work/cases"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
