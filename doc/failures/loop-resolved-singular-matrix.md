# Loop bench: a retried step read as a failed run at slow

In CI on a clean clone of 37b00ba, with the extracted divider in txpll, the loop and drift benches stopped at slow on their first pass. ngspice had printed "Warning: singular matrix" once inside a dynamic gmin stepping, completed that stepping, found the initial transient solution and run the whole transient, but the runner's error search matched the warning anywhere in the log.

The runner now leaves out each gmin or source stepping that ngspice reports as completed before it searches the log. A singular matrix in a stepping that fails, or anywhere else, still fails the run, and the tests hold all three cases.
