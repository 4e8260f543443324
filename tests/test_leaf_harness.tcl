# Leaf level, the test harness's background jobs (tests/harness.tcl): a job
# returns its script's value to the fixture that waits for it, an error in
# it is an error there, and a job that ends without writing its result (a
# crash, a kill) is an error, never a pass or an empty value.

test leaf.background_jobs_return_or_fail {
    expect {[bg_result harness/value {expr {6 * 7}}] == 42} "a job's value comes back"
    expect {[bg_result harness/value {error "not run twice"}] == 42} "a key runs once a run"
    # the job sees this run's folder and the harness's procs
    expect {[bg_result harness/folder {list $::T(run) [info procs fixture]}] eq [list $::T(run) fixture]} "the job has the run folder and the fixtures"
    set rc [catch {bg_result harness/error {error "planted in the job"}} msg]
    expect {$rc == 1 && [string match "*planted in the job*" $msg]} "an error in the job is an error here ($msg)"
    set rc [catch {bg_result harness/exit {exit 3}} msg]
    expect {$rc == 1 && [string match "*ended without a result*" $msg]} "a job that exits without a result is an error ($msg)"
}
