# Bench progress held back by make

## Failure

`signoff` prints a bench's lines only when the bench ends, so the make targets that run benches now go through `tools/follow_logs.sh`, which prints the bench logs' new lines every five seconds. In the trial of `make check` at commit 347ca59 (a fresh clone and venv on 2026-12-22) no progress line appeared until the sign-off had ended, 35 minutes later. The cause was the target itself: it ran `test` and `signoff` with `make -j2 --output-sync=line`, and make's "line" mode groups the output of each recipe command line, which here is the whole sign-off, not each line of text.

## Fix

`check` runs its two targets without output sync. The tests write to `build/pytest.log`, which is printed whole when they end, so their dots do not mix with the bench lines mid-line. In the whole `.ci/run` of commit 708c257 the bench lines came as they were written (the output file grew through the run, from 645 lines at 6 minutes to 1,348 at 25).
