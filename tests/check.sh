#!/usr/bin/env bash
# ==============================================================================
# check.sh            Every test, build and sign-off step, decided at the end
# ==============================================================================
set -u
cd "$(dirname "$0")/.."

PYTHON=${PYTHON:-.venv/bin/python}
JOBS=${JOBS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
export TMPDIR=/tmp
# CI builds its own fixed part of the sample, and pytest judges that set
export SET=ci ATTERM_SET=ci
# one thread for numpy in every process, as the Makefile sets for its targets
export OPENBLAS_NUM_THREADS=1
mkdir -p build/ci
passed=0
failed=0
failures=()

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
step() {
    local name=$1
    shift
    echo "=== $name: $*"
    local started=$SECONDS
    if "$@"; then
        passed=$((passed + 1))
        echo "=== $name passed in $((SECONDS - started)) s"
    else
        failed=$((failed + 1))
        failures+=("$name")
        echo "=== $name FAILED in $((SECONDS - started)) s"
    fi
}

step build make -j"$JOBS" SET=ci ci-build

# pytest runs beside signoff, whose planted faults work on copies of the
# project; it counts its own cases, and a listed miss runs as a strict
# expected failure
echo "=== pytest, beside signoff"
# writes nothing into the tree that signoff copies but its own log
PYTHONDONTWRITEBYTECODE=1 "$PYTHON" -m pytest -q -rxX -p no:cacheprovider \
    --junitxml=build/ci/pytest.xml > build/ci/pytest.log 2>&1 &
pytest_pid=$!
# signoff runs whole on each configuration of CI's set, one after the other
verdicts=()
for config in signoff/atterm.toml signoff/corners.toml; do
    name=$(basename "$config" .toml)
    echo "=== signoff $config"
    signoff run "$config" | tee "build/ci/signoff_$name.log"
    signoff_status=${PIPESTATUS[0]}
    verdict=$(tail -n 1 "build/ci/signoff_$name.log")
    verdicts+=("$config: $verdict")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*)
            if [ "$signoff_status" -eq 0 ]; then passed=$((passed + 1)); else failed=$((failed + 1)); failures+=("signoff $name"); fi ;;
        *)
            failed=$((failed + 1)); failures+=("signoff $name") ;;
    esac
done

wait "$pytest_pid"
pytest_status=$?
echo "=== pytest"
cat build/ci/pytest.log
read -r tests_passed tests_failed tests_expected < <("$PYTHON" - <<'PY'
import xml.etree.ElementTree as tree
try:
    root = tree.parse("build/ci/pytest.xml").getroot()
except Exception:
    print(0, 1, 0)
    raise SystemExit
cases = root.iter("testcase")
passed = failed = expected = 0
for case in cases:
    if case.find("failure") is not None or case.find("error") is not None:
        failed += 1
    elif (skipped := case.find("skipped")) is not None:
        # a strict expected failure is a listed miss; any other skip fails
        if skipped.get("type") == "pytest.xfail":
            expected += 1
        else:
            failed += 1
    else:
        passed += 1
if passed + failed + expected == 0:
    failed = 1
print(passed, failed, expected)
PY
)
if [ "$pytest_status" -ne 0 ] && [ "$tests_failed" -eq 0 ]; then
    tests_failed=1
fi
[ "$tests_failed" -gt 0 ] && failures+=("pytest")

# ------------------------------------------------------------------------------
# Pending list and accuracy gates
# ------------------------------------------------------------------------------
echo "=== signoff/pending"
if [ -f signoff/pending ]; then
    cat signoff/pending
else
    echo "(no pending file)"
fi
# grep exits 1 where no row matches, which is the passing case here
gates=$(grep -E '^(gate:|miss:(kit_median|unseen|paths?)[:_])' signoff/pending 2>/dev/null || true)
if [ -n "$gates" ]; then
    echo "=== accuracy gates stand on the pending list:"
    echo "$gates"
    failed=$((failed + 1))
    failures+=("accuracy-gates")
fi

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------
echo
for line in "${verdicts[@]}"; do
    echo "signoff $line"
done
echo "pytest: $tests_passed passed, $tests_failed failed, $tests_expected listed misses"
if [ ${#failures[@]} -gt 0 ]; then
    echo "failed steps: ${failures[*]}"
fi
echo "ci: $((passed + tests_passed)) passed, $((failed + tests_failed)) failed"
[ ${#failures[@]} -eq 0 ]
