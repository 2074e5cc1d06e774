#!/usr/bin/env bash
# Sign-off of every configuration
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build

main_config=signoff/howcap.toml
declare -A pids

# List the configurations
configs=()
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  configs+=("$config")
done

# Start the small configurations beside the main one
# Their logs are printed once the main run has ended, so that its own log stays readable as it runs.
for config in "${configs[@]}"; do
  [ "$config" = "$main_config" ] && continue
  log="build/ci-$(basename "$config" .toml).log"
  echo "=== signoff run $config in the background, log $log"
  signoff run "$config" > "$log" 2>&1 &
  pids[$config]=$!
done

# Run the main configuration
echo "=== signoff run $main_config"
signoff run "$main_config" 2>&1 | tee "build/ci-$(basename "$main_config" .toml).log"

# Judge every configuration by its last line
passed=0
failed=0
for config in "${configs[@]}"; do
  log="build/ci-$(basename "$config" .toml).log"
  if [ -n "${pids[$config]:-}" ]; then
    wait "${pids[$config]}"
    echo "=== signoff run $config (ran in the background)"
    cat "$log"
  fi
  verdict=$(tail -n 1 "$log" 2>/dev/null)
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
    *) failed=$((failed + 1)); echo "$config: ${verdict:-no verdict}" ;;
  esac
done
if [ ! -f "$main_config" ]; then
  echo "$main_config is missing"
  failed=$((failed + 1))
fi

echo "=== signoff/pending"
if [ -f signoff/pending ]; then
  cat signoff/pending
else
  echo "signoff/pending is missing"
  failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
