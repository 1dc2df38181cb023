jitter, attempt 1
=================

What ran: the model bench of 650cbac at ss through ``signoff sim`` by hand (the jitter estimate at
N = 16 from the ring's impulse sensitivity, .noise of the ring, bias and pump, and the loop model's
transfers), and the same estimate at tt (bench of a614786) and ff (the estimate called from a script
with the logic's N = 16 codes). These are estimates from simulated sensitivities and device noise.

Figures (integrated from 10 kHz to 200 MHz, limit 4 ps at ss):

=========================  ======  ======  ======
Source, ps                 ss      tt      ff
=========================  ======  ======  ======
Ring bias line (vbn_ring)  20.78   24.33   23.02
Ring tails                 1.57    1.97    1.98
Ring stage outputs         0.86    0.99    0.94
Pump                       0.47    0.44    0.42
R1 and R3                  0.52,   0.63,   0.63,
                           0.49    0.59    0.58
Total                      20.88   24.45   23.14
=========================  ======  ======  ======

Cause: the beta multiplier's white noise on vbn_ring (about 30 nV/sqrt(Hz) from 1 to 30 MHz) reaches
every tail through the 20 to 1 mirror with only Crg's corner near 150 MHz, and the ring's gain to
vbn_ring is about 12 times Kvco.

Change for the next attempt: a low-pass on vbn_ring with a corner near 100 kHz (under 1 ps from the bias
by the tt estimate), with the ring and loop benches' start times made to follow the slower bias start.
