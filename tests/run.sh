#!/usr/bin/env bash
# The project's test command: unit tests, RTL lint, then signoff run on every configuration.
set -uo pipefail
cd "$(dirname "$0")/.."
passed=0
failed=0

step() {
  local name=$1
  shift
  echo "== $name"
  if "$@"; then
    passed=$((passed + 1))
  else
    echo "FAILED: $name"
    failed=$((failed + 1))
  fi
}

step "measurement unit tests" python3 -m unittest discover -s tests -v
step "controller lint" make --no-print-directory lint
step "controller and drivers smoke deck" make --no-print-directory sequence

for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  start=$(date +%s)
  step "signoff run $config" signoff run "$config"
  echo "wall time of signoff run $config: $(( $(date +%s) - start )) s"
done

echo "== signoff/pending"
cat signoff/pending
echo
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
