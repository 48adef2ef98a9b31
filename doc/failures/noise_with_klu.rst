Jitter estimate with no noise analysis
======================================

The first runs of the jitter deck printed no jitter. ngspice aborted every `noise` analysis,
first with `Noise simulation is not (yet) supported with 'option KLU'` (the sign-off options
select KLU for every simulation), and then with `ac input not found`, because the input source
named in the analysis had no AC value.

The jitter deck now sets `.options sparse`, which follows the sign-off options in the run's
deck and so takes effect, and gives vctrl an AC value of 1. The input source only names the
analysis, since the deck reads the output noise. The deck runs outside CI (`make jitter`), and
its transients take about a fifth longer with the sparse solver.
