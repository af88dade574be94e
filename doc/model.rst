========================
BAYREX behavioural model
========================

1. Equations
============

The model (``bayrex/model.py``) treats the array as N equal stages. Each
stage adds

    V_boost = V_a - V_th - N^(3/5) V_ov

to V_RF, so that V_RF = N V_boost. This is equation 13 of Kim et al., "A -20
to 30 dBm Input Power Range Wireless Power System With a MPPT-Based
Reconfigurable 48% Efficient RF Energy Harvester and 82% Efficient A4WP
Wireless Power Receiver With Open-Loop Delay Compensation" (IEEE
Transactions on Power Electronics, 2019), section III-B. Following its
equations 12 and 14, V_ov grows with the two-fifths power of the load
current and the one-fifth power of the pin amplitude, and the model keeps
that dependence:

    V_ov = V_ov,ref (I_o / 1 uA)^(2/5) (V_a / 0.5 V)^(1/5)

The pin amplitude V_a is that of the 50 ohm source behind the range's
series L-match (the inductor and its Q = 30 resistance, read from
``benches/rf_low.inc`` and ``benches/rf_high.inc``) into R_in parallel with
C_in. The input conductance is the charge that the stages pump plus a fixed
loss:

    1 / R_in = 2 alpha N I_o / V_a + G_loss

where alpha is 1 for an ideal charge pump. The loaded operating point solves
the two equations together. PCE is V_RF I_o over the available power.

2. Fit
======

The sign-off bench ``model`` (``benches/model.py``) fits the low range at
each corner from two runs of the extracted array at four stages and
-10 dBm, with V_RF held by a source at one and two times the start state's
settled V_RF at -15 dBm. Only the array's own current is sensed, so the
limiter, discharge switches and VMAX selector on V_RF stay outside the fit.
Each run lasts 150 ns and is read over its last 50 RF cycles. The two points
give V_th and V_ov,ref, and their pin amplitudes and input resistances give
alpha and G_loss. C_in is the mean of the two runs.

V_th is kept at or above zero, so that no stage gains more than V_a. A
bayrex_stage is a voltage doubler and gains nearly twice the pin amplitude
less two device drops, so the two points alone put V_th below zero at every
corner, and the law then went on converting power at -20 dBm that the pin
does not deliver. V_th is therefore zero at every corner, and V_ov,ref is
the least-squares fit to both points. The bench prints the larger of the
two points' errors in V_RF.

The same bench runs the comparator (bayrex_comp with bayrex_bias) three
times, as follows.

- A 10 mV overdrive step at the 0.4 V threshold gives the rise and fall
  delays. The larger is the model's delay.
- Sixteen copies with the kit's mismatch switched on, fed by one slow ramp
  through 0.4 V, give the input-referred offset as the standard deviation
  of their trip points. The run's seed is fixed, and sixteen copies leave
  the figure uncertain by about 18%.
- A ``.noise`` run of one balanced copy gives the first stage's output
  noise from 100 kHz to 1 GHz, which is referred to the input through the
  stage's gain. Slower noise acts as offset within a 64-clock trial.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter is an estimate: the input noise over the tap's
slope in a typical trial, the ladder's 0.2 V window crossed in 30 clocks.
The discharge switches' on-resistance is read at the middle of each
range's window, with their gates driven by bayrex_driver.

3. Search
=========

Each count is seen from V_RF as a Thevenin source, the line through the
model's currents into V_RF held at the window's two thresholds, because a
trial's timing depends on the current inside the window. The trial charges C_store through the range's load
from the lower threshold to the upper one. Comparator offset moves each
threshold, jitter moves each crossing, and both crossings are sampled on
the next half-clock edge from a random clock phase. A trial of 128 half
clocks or more, or one that never crosses, scores worst, and the shortest
score wins with a tie going to the larger count. A wrong lock is a locked
count under 90% of the best count's PCE, and its odds come from 2000 draws
of offset, jitter and phase from seed 1. The window is taken at the
ladder's 0.4 V and 0.6 V over the divider ratio as built, 0.98 in the low
range and 0.9 in the high range (0.408 V to 0.612 V and 0.444 V to 0.667 V
of V_RF). For each fitted range at its specification power (-15 dBm
into 200 kohm, 0 dBm into 5.1 kohm) the bench prints the best count, the
count that the window picks, each count's score and the odds of a wrong
lock.

In the low range the model's counts settle below the window's upper
threshold at every corner, so every trial scores worst and count six is
locked blind, as in the lock_low bench.

4. Agreement
============

The bench then runs the extracted array at -10 dBm in the low range at the
model's best count, into 200 kohm, for one 900 ns run started from the
model's V_RF, and prints the difference of the two PCE figures as
``pce_error_pp`` (the specification allows 3 points). This single window is
not shown settled. The following figures were read with ``signoff sim``.

=========  ==========  ==========  =======  ==================  =================  =======  =======
Corner     V_ov,ref    Residual    Count    Model PCE, V_RF     Array PCE, V_RF    Error    CPU
=========  ==========  ==========  =======  ==================  =================  =======  =======
tt         0.0620 V    35 mV       5        7.506%, 1.225 V     6.523%, 1.148 V    0.983    317 s
ss_cold    0.0845 V    18 mV       4        4.835%, 0.983 V     4.479%, 0.945 V    0.356    326 s
ff_hot     0.0478 V    100 mV      6        10.354%, 1.439 V    8.102%, 1.284 V    2.252    312 s
=========  ==========  ==========  =======  ==================  =================  =======  =======

V_th is zero at every corner. The residual is the larger of the two held
points' errors in V_RF. The count is the model's best count at
-10 dBm, the array's V_RF is its value at the end of the run, and the error
is in points. The CPU time is that of the whole bench at one corner, with
one ngspice thread, on a machine shared with other runs. The agreement run
starts where the model puts V_RF, and at every corner V_RF fell through the
run, so the settled array figure lies further from the model than the
printed one, most at ff_hot, where V_RF ended 0.155 V below its start.
The fit is made at the agreement's own power and at four stages, so the
row checks the stage law along the load line and across one or two
counts, and the loads on V_RF outside the array. The sweep from -20 to
0 dBm (``model_sweep.txt`` in the run folder, and ``sweep_pce`` in the
fit file) has not been compared with the array away from -10 dBm.

5. Fit for the logic bench
==========================

``bayrex/model_fit.json`` holds both ranges at tt, ss_cold and ff_hot for
the logic bench. It is written by ``make model-fit``, which runs
``benches/model.py --full`` through ``signoff sim`` on
``benches/model_fit.toml`` at each corner and joins the results. The high
range is fitted at one stage and 0 dBm, at one and 0.6 times the start
state's V_RF, with runs of 700 ns because V_RF dips for about 0.6 us from
the start state at 0 dBm. Those runs are too long for CI, so the sign-off
bench fits the low range alone. The model's figures from that fit are set
beside the array's own benches in the table below (the array's figures are
those of section 2 of the README, from the pce and lock benches).

=======================================  ===============  ===============  ===============
Figure                                   tt               ss_cold          ff_hot
=======================================  ===============  ===============  ===============
high range, one stage, 0 dBm: model PCE  27.59%           25.69%           20.03%
same, pce_high on the array              29.52%           25.93%           21.15%
high range, one stage: model score       56 half clocks   40 half clocks   87 half clocks 
same, lock_high on the array             74 half clocks   59 half clocks   108 half clocks
low range, four stages, -15 dBm: model   5.09%            3.06%            7.09%
same, pce_low on the array               3.34%            0.6%, unsettled  7.77%
comparator offset, one sigma             8.72 mV          8.76 mV          8.66 mV
comparator delay, 10 mV overdrive        170 ns           205 ns           136 ns
jitter estimate from .noise              7.6 ns           9.9 ns           9.9 ns
=======================================  ===============  ===============  ===============

The model picks one stage in the high range at every corner, with odds of
a wrong lock of 0 in 2000 draws at each corner. Its window for one stage is
about three quarters of the array's (56 against 74 half clocks at tt). The
window lies below both held points of the high-range fit (0.74 V and 1.23 V
at tt), so the model's current inside it is an extrapolation. The model scores and odds above
were computed from the fit file after the window was set to the divider
ratios as built, 0.98 and 0.9; the other figures of the table come from
the bench runs.

6. Limits of the fit
====================

The law is fitted at one count and one power per range and extrapolates
from there, as follows.

- With V_th at zero the two held points are met only in the least-squares
  sense (the residual in section 4).
- The limiter is left out, so at high power the model puts V_RF above the
  1.6 V to 1.95 V at which the limiter clamps it.
- The high range is fitted at one stage carrying 0.24 mA to 0.31 mA, where
  the stage's drop grows almost linearly with current rather than with its
  two-fifths power. Its counts two and three and its sweep away from 0 dBm
  are extrapolated through the law.
- Reading V_a as twice the pin amplitude (the doubler's swing) gives a
  positive V_th in the low range, but in the high range the output falls by
  less than twice the pin amplitude between the held points (0.49 V
  against 0.59 V at tt), so no positive V_ov fits there. A fit of the pump
  node's own swing, or a third held point per range, is the next step.
