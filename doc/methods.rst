Methods of the parts not built yet
==================================

The plan's method sections describe calibration, phase noise and quadrature.
A second review of the plan found four cases there. Three of them are rules for
parts that are not built yet, and each stands below so that the part is built
to it. Each also has a row in ``signoff/pending``.

Calibration
-----------

The bank search runs first at a starting DAC code, then the DAC search. The
DAC search changes the devices' capacitance and so the frequency, by about as
much as a coarse step's share of the analog range. After the DAC search the
bank search is repeated at the chosen DAC code until neither code changes,
within a fixed count of rounds, and the check that the centre frequency lies
in the chosen code's analog range runs last, at the final pair of codes. A
calibration that has not settled within the count fails.

Phase noise
-----------

DAC and reference noise enter at the pMOS tail nodes, where the impulse
sensitivity differs from that at an output, and the output ISF has a DC value
near zero by symmetry. An ISF is therefore taken at each node where noise
enters, the tails included. For DAC and reference noise the bench measures the
frequency change per unit of tail current and applies it to the noise density,
flicker noise included.

Quadrature
----------

A Monte Carlo sample that starts near exact quadrature can end before its
phase error has developed, since the I-to-Q phase relaxes with a time constant
of tens of nanoseconds at the coupling ratio that the sizing sets. Each sample
measures the phase in two successive windows and runs on, up to a fixed count
of cycles, until the two agree within 0.1 degree. A sample that does not settle
within the count fails. The rule can fire while a slower mode still moves the
phase. The coupling gates' bias and the divider set it, its time constant is
near 95 ns at ss_hot, and each sample's mismatch sets where it ends, so a start
from the settled state of the bench without mismatch does not shorten it (the
design review table, section Quadrature bench cost). The step therefore also
reads the phase over the run's last window.
