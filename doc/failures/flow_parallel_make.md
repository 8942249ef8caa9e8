# Controller flow failed under a parallel make

The build signs off the three drawn blocks while the stock OpenROAD flow writes the controller's routed views, in one `make -j 4` (target blocks), so that the flow's two minutes overlap the block sign-offs.

## What failed

The first clean-clone run of `.ci/run` with that target stopped after 48 s. flow/flow.py reported `make failed with status 2`, and the flow's make.log read `No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc`. The same flow had passed in every run from a serial make.

## Cause

flow/flow.py starts the stock flow with `make -C $FLOW_HOME`. That make inherited MAKEFLAGS with the job server of the calling `make -j 4` and ran the flow's steps in parallel. The stock flow's rules race when two of its steps run at once, so the floorplan step looked for a file that the step before had not yet written.

## Fix

flow/flow.py removes MAKEFLAGS and MFLAGS from the stock flow's environment, so the flow runs its steps one at a time whatever calls it (tests/test_flow.py checks that run() removes a variable). A clean clone's `make blocks` then took 2 min 2 s of wall time for the flow and the three block sign-offs together, and the routed views it wrote equal the committed ones.
