MASH co-simulation: finding the compiled logic
==============================================

What failed
-----------

The first runs of ``tests/cases/cosim_mash.spice`` and
``tests/cases/cosim_divider.spice`` from a folder other than the repository
root could not open the compiled logic. The same happened with the path given
without its ``.vvp`` extension, with an absolute path that contains capital
letters, and with a path taken from an environment variable
(``sim_args=["$MASH_VVP"]``). ngspice printed only ``Unable to open input
file`` and two warnings about mismatched input and output counts. The run then
either finished with exit status 0 and every logic output held at 0, or hung
until it was killed by ``timeout``.

A second ``d_cosim`` instance with ``simulation="ivlng"`` in the same deck
printed ``This VVP simulation has already run and can not be reused`` and
ngspice ended with a segmentation fault.

Cause
-----

The ivlng shim hands the first ``sim_args`` string to libvvp unchanged, and
libvvp opens it relative to the working folder of the ngspice process. No
extension is added and no variable is expanded. ngspice also lowercases the
quoted strings of a ``.model`` card, so ``Build/Mash.vvp`` is looked up as
``build/mash.vvp``. libvvp keeps one simulation per process, so only one
Icarus instance can exist in one ngspice run.

Fix
---

The compiled files are named after their top module and placed in
``build/rtl`` (``build/rtl/mash_cosim.vvp``, ``build/rtl/divider_behav.vvp``).
The test decks name them relative to the repository root and are run from
there by ``make test-cosim``, which builds them first and runs ngspice under a
timeout. Every deck also checks that the logic outputs move, so a missing file
fails instead of passing with constant outputs.

A bench that generates decks in its own run folder has two working choices:

- a symbolic link in the run folder to the build folder (``rtl ->
  /abs/path/build/rtl``) and ``sim_args=["rtl/divider_behav.vvp" ...]``, which
  keeps working when the absolute path has capital letters;
- an absolute path written into the generated deck, which works only when the
  whole path is lowercase.

Run settings go in the same list as plusargs, for example
``"+int_word=25" "+frac_word=39322" "+delay_ps=180"``. Their names must be
lowercase for the same reason. All logic that acts during one ngspice run must
be compiled into one ``.vvp`` with one top module.

The warning ``output scheduled with impossible delay`` near time zero is
expected. It comes from the reset value of p, which leaves the logic before
the first time step.
