# PASS and FAIL lines of a shell test and its closing count. The sourcing
# script defines report_log NAME, which prints what a failed case left behind.

passed=0
failed=0

# report NAME pass|fail [REASON]
report() {
    if [ "$2" = pass ]; then
        passed=$((passed + 1))
        echo "PASS $1"
    else
        failed=$((failed + 1))
        echo "FAIL $1: $3"
        report_log "$1"
    fi
}

# finish [LABEL]: the closing count, and the exit status of the test
finish() {
    echo "${1:+$1: }$passed passed, $failed failed"
    [ "$failed" -eq 0 ]
}
