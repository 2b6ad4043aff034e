# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Loop settling run stopped at the first reference edge
The settling run aborted with "Timestep too small" at the node inside the reference driver, the first time the
reference rose into the PFD, with and without an initial operating point. The cause was ngspice's default charge
tolerance (1e-14 C), which is far above the charge on a FinFET node, so the step control misjudged the PFD's
internal edges. Every deck now sets `.options method=trap chgtol=1e-17` (bench/sim.py).
