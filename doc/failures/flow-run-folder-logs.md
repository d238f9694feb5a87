# Flow bench: the script emptied signoff's own log from the run folder

The first `signoff sim signoff/txpll.toml flow` of flow/run.sh (sources of 5eda0b2 before the fix, config at 35 % utilisation and 0.6 placement density) ran the whole stock flow, the timing step and both KLayout decks, and then signoff stopped with a Python traceback, `FileNotFoundError: .../spec/flow/tt/command.log`, and gave no figure. The script cleared the leftovers of an earlier run with `rm -rf ... "$out"/*.log` where out was SIGNOFF_DIR itself, and signoff writes the command's own output to command.log in that folder while the command runs, so the script deleted it.

Fix: the script keeps everything of its own in a subfolder, SIGNOFF_DIR/run, and clears only that. The rerun on 5eda0b2 printed all six figures and met every row (Start-up logic, Layout flow).
