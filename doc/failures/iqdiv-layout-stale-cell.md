# iqdiv layout: a second build wrote an empty GDS

Running layout/iqdiv.tcl a second time in the same folder wrote a GDS of 0 bytes, with "Failure to read entire subtree of the cell. Failed on cell iqdiv_tail." in Magic's log. The first run had saved iqdiv.mag there, so the second run's `load iqdiv` read that file, whose generated device cells had never been saved beside it.

The script no longer saves any .mag, and the Makefile runs Magic in a fresh build/layout/iqdiv for each build. The rule also fails when Magic's log holds an error line or the GDS is empty, so a build of this kind cannot pass on to DRC.
