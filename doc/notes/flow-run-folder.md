# Flow bench refused its own run folder

The first whole CI run with the flow bench (commit f600caa) printed no flow figures. flow/cal_ctrl.tcl stopped at once with "the run folder lies inside the project", so flow_slack and flow_violations would have failed.

## Cause

The script refused any run folder under the project's root, to keep the stock flow's output out of the sources. When the bench was written it was run with `signoff sim ... --out` to a folder outside the project, where the check passed. In CI, signoff gives every bench a folder under build/signoff, which is inside the project but is a build folder that git ignores.

## Fix

The check was removed, and the flow runs in $SIGNOFF_DIR/orfs wherever signoff places it. `signoff sim signoff/modulator.toml flow --corner tt` in the project's own build folder then gave 0.098 ns of slack and no violations, as did the whole CI run of commit 5d6aa09.
