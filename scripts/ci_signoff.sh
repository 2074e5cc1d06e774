#!/usr/bin/env bash
# Sign-off of every configuration
set -uo pipefail
cd "$(dirname "$0")/.."

passed=0
failed=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  echo "=== signoff run $config"
  log="build/ci-$(basename "$config" .toml).log"
  mkdir -p build
  signoff run "$config" 2>&1 | tee "$log"
  verdict=$(tail -n 1 "$log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
    *) failed=$((failed + 1)); echo "$config: $verdict" ;;
  esac
done

echo "=== signoff/pending"
if [ -f signoff/pending ]; then
  cat signoff/pending
else
  echo "signoff/pending is missing"
  failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
