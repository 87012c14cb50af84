#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build
passed=0
failed=0

python3 -m pytest -q -rx tests 2>&1 | tee build/pytest.log
status=${PIPESTATUS[0]}
line=$(tail -n 1 build/pytest.log)
count() { echo "$line" | awk -v word="$1" '{for (i = 2; i <= NF; i++) if ($i ~ "^" word) sum += $(i - 1)} END {print sum + 0}'; }
passed=$((passed + $(count passed)))
failed=$((failed + $(count failed) + $(count error)))
[ "$status" -eq 0 ] || [ "$failed" -gt 0 ] || failed=$((failed + 1))

bash tb/run_retimer.sh 2>&1 | tee build/retimer.log
status=${PIPESTATUS[0]}
line=$(tail -n 1 build/retimer.log)
if [[ "$line" =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
    passed=$((passed + BASH_REMATCH[1]))
    failed=$((failed + BASH_REMATCH[2]))
else
    failed=$((failed + 1))
fi
[ "$status" -eq 0 ] || [ "$failed" -gt 0 ] || failed=$((failed + 1))

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
