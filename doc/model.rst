Behavioural model
=================

The behavioural model estimates the mixer's gain, compression, offset and noise from ngspice
runs of the same netlist that signoff simulates, so it runs on the extracted core at each corner
of the lock. ngspice has no periodic noise analysis and its devices are silent in transient, so
every noise figure here is an estimate from .noise at frozen LO phases. The model is the command
bench ``model`` (benches/model.py, with allquiet/model/), which prints nf_dsb_db,
flicker_corner_mhz, switch_noise_cut_db, gain_error_db, the switch-step figures switch_cut_db and
bleeder_ratio, and residual_quad_current, with the figures behind them.

Runs
----

Each corner takes nine ngspice sessions, at most three at a time, on one thread each (this
mixer's frozen-phase session is split in two halves of the phase grid, and each frozen session
is seeded by a short operating-point session of its own).

- An LO-running transient of this mixer (RF sources at rest, LO at 0 dBm) with a 1 mV step in
  series with the gate of one switch, the bleeder's top device, its bottom device and one
  splitter, each in a window of its own between two windows at rest (allquiet/model/phases.py,
  with the gate steps of allquiet/steps.py). These transients give the switch-step rows their
  figures, so benches/bias_step.py no longer runs in signoff.
- The same transient of the reference mixer (the bleeder couplers' bias pins on vdd), with the
  switch step alone.
- One frozen-phase session a mixer (allquiet/model/transfers.py). The mixer is split at the
  quad's outputs: the quad's drains are held at their mean levels from the transient, the load
  is fed its mean currents, and the quad's differential output current is the output. At each
  phase the LO couplers' bias pins carry the gates' offsets from the transient, and the session
  runs .op, .ac from the RF source at 2.44 GHz, .ac from a current injected across each noise
  group on the IF grid and at k fLO (k = 1 to 5), .noise on both, and a DC sweep of the RF
  gates. The output side's transimpedance and noise come from the same session.
- Before each frozen-phase session, one operating point of the same deck at the middle phase
  of its grid, whose node voltages become a .nodeset in the frozen deck.
- One transient of the whole mixer at -40 dBm, 130 ns long with a 100 ns coherent window, for
  the agreement with the transistors.

Every .ac and .noise run solves its operating point again. Started from the devices' initial
limits, that took 60 to 170 Newton iterations on the extracted core (171 where the 100 direct
iterations failed and gmin stepping took over), and nearly all of a frozen session's time went
there. With a .nodeset at every node of the circuit (not the devices' internal nodes) from the
seeding operating point, each takes 5 to 12. The nodes are released before the last
iterations, so the solution is the operating point itself, and the seed only shortens the way
to it. Each .ac and .dc plot keeps only the vectors that the session writes, because a plot of
every node took about 14 MB a run and a session grew to 2 GB. The .noise runs keep everything,
since their plots carry each device's parts.

.noise runs on the Sparse solver, because KLU breaks it, and the session fails if its log shows
anything else. A noise group is the fingers of one device (the same model, gate and channel
nets), so a drawn device counts once. The reference's power-down devices (en pull-down,
inverters and parks) are left out, because with en high they are off or sit at a rail with no
current, so their noise reaches no output.

Phases
------

The phases come from this mixer's quad-gate waveforms over the first rest window, folded onto
one LO period. The grid holds 16 uniform phases and 9 phases spaced 0.075 rad within 0.3 rad of
each crossing of the quad gates. Each phase :math:`\theta_j` has the weight :math:`w_j`, half the
distance between its neighbours, so :math:`\sum_j w_j = 2\pi`. The reference mixer is frozen on
its own crossings.

Equations
---------

The Fourier coefficient of a phase function :math:`x` is

.. math:: c_k[x] = \frac{1}{2\pi} \sum_j w_j \, x(\theta_j) \, e^{jk\theta_j}

A source at :math:`k f_{LO} \pm f_{IF}` reaches the quad's output current at :math:`f_{IF}`
through :math:`c_k` of its frozen-phase transfer :math:`H(\theta, f)`, taken at :math:`k f_{LO}`
for :math:`k \ge 1` because :math:`f_{IF} \ll f_{LO}`.

Conversion gain, with :math:`H_{RF}` the quad's differential output current per volt of the RF
source's open-circuit voltage at 2.44 GHz and :math:`Z_T(f)` the output side's differential IF
voltage per ampere of quad current:

.. math:: G = |Z_T(f_{IF})| \; |c_1[H_{RF}]|

Noise of group :math:`g`. ngspice gives :math:`n_g(\theta, f)`, the group's noise density at the
output (A/√Hz, its fingers' parts summed in power). Its signed amplitude takes the phase of the
injection transfer :math:`H_g`:

.. math:: a_g(\theta, f) = n_g(\theta, f) \, \frac{H_g(\theta, f)}{|H_g(\theta, f)|}

.. math:: S_g(f) = |c_0[a_g(\cdot, f)]|^2 + 2 \sum_{k=1}^{5} |c_k[a_g(\cdot, k f_{LO})]|^2

A flicker source enters through the mean of its signed transfer, so the transconductor's cancels
and a switch's does not. The RF source's two 50 ohm resistors are held at :math:`T_0` = 290 K and
the LO source's at the corner's temperature. Each enters like a group, with the density
:math:`4kTR` and the transfer of its own source.

Switches and bleeder at low frequency. A slow gate error on one switch steps the common node at
every commutation, and the charge of the common-node capacitance reaches IF with one sign each
time. Frozen phases miss this, so for the four switches, the bleeder's top and bottom devices
and the two splitters the model replaces the :math:`k = 0` term by the transient's transfer
:math:`T_g` (A of quad current per V at the gate) times the device's gate-referred density:

.. math:: S_g^{(0)}(f) = T_g^2 \; \frac{\sum_j w_j \, n_g^2 / |H_g|^2}{\sum_j w_j \, g_{m,g}^2}

where :math:`n_g^2/|H_g|^2` is the drain-current density and :math:`g_{m,g}` the group's
transconductance at each phase, over the phases where both are above a thousandth of their
largest. This is exact for a stationary gate-referred source. One switch and one splitter are
stepped, and their transfers stand for the other three and the other one, which are drawn alike.

Output density (V²/Hz), with :math:`S_{out,side}` the output side's own density:

.. math:: S_{out}(f) = |Z_T(f)|^2 \Big( \sum_g S_g(f) + \sum_{sources} S(f) \Big) + S_{out,side}(f)

Double-sideband noise figure at 10 MHz, with :math:`R` = 100 ohm:

.. math:: NF_{DSB} = \frac{S_{out}(f_{IF})}{2 \, G^2 \, 4 k T_0 R}

The white floor :math:`S_{white}(f)` is the same sum with every flicker part (MOS flicker, rsil
1/f) left out. The flicker corner is the IF frequency where :math:`S_{out} = 2 S_{white}`, found
on a grid of 21 points from 10 kHz to 100 MHz and interpolated in log frequency. Where the density
never reaches twice the floor on the grid, the model prints the grid's lower end and says so.

Switch-noise cut at 100 kHz, this mixer's quad and bleeder against the reference mixer's quad:

.. math:: \mathrm{cut} = 10 \log_{10} \frac{\sum_{g \in quad} S_g^{ref}(100\,\mathrm{kHz})}{\sum_{g \in quad, bleeder} S_g(100\,\mathrm{kHz})}

The reference mixer is this netlist with its bleeder couplers' bias pins on vdd, so its LO
network and its quad-gate LO amplitude are this mixer's. Without the bleeder the reference's
common nodes dip at each crossing and its transconductor enters triode, which inflates the
reference's switch transfer, so the cut is then an upper bound. One rule prints every cut
(figures.printed_cut, used by the model for both cuts and by benches/bias_step.py):

.. list-table::
   :header-rows: 1

   * - cut
     - guards
     - printed
   * - under 6 dB
     - any
     - yes, an unmet figure
   * - 6 dB or more
     - both transconductors keep Vds - Vdsat of at least 50 mV through the LO period, and the
       quad-gate LO amplitudes agree within 0.1 dB
     - yes
   * - 6 dB or more
     - either guard fails
     - no, and stderr gives the reason, so the row fails

The guards are printed beside the cut as gm_margin_mv, reference_gm_margin_mv and
quad_gate_ratio_db. The model also prints the cut whatever the rule says as
switch_noise_cut_unqualified_db, and as switch_noise_cut_frozen_only_db without the transients'
k = 0 terms, for comparison only.

Switch-step figures. The LO-running transients give the quad's differential current shift per
volt of gate step, :math:`T_{sw}` for one switch in each mixer and :math:`T_{top}` for the
bleeder's top device in this mixer. The model prints

.. math:: \mathrm{switch\_cut\_db} = 20 \log_{10} \frac{|T_{sw}^{ref}|}{|T_{sw}|}, \qquad
          \mathrm{bleeder\_ratio} = \frac{|T_{top}|}{|T_{sw}|}

with switch_cut_db under the same rule. These are the figures that benches/bias_step.py reads
from the IF DC level of five separate transients. The model takes them at the quad's output
current instead, so the two mixers' loads, which sit at slightly different operating points,
do not enter the cut. On the extracted core the two benches agree within 0.3 dB:

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - switch_cut_db, benches/bias_step.py at commit e01ab50 (dB)
     - 2.91
     - 1.39
     - 1.23
   * - switch_cut_db, model at commit b0e809c (dB)
     - 3.09
     - 1.50
     - 1.51
   * - bleeder_ratio, benches/bias_step.py at commit e01ab50
     - 0.00014
     - 0.00005
     - 0.00025
   * - bleeder_ratio, model at commit b0e809c
     - 0.0011
     - 0.0005
     - 0.0014

The bias_step figures come from benches/bias_step.py run with the header and cells of
``signoff sim signoff/allquiet.toml mixer_tran --corner X`` at the same commit, which printed
the cut as withheld then (the cut here is 20 log10 of its printed shifts). Both benches put the
bleeder's transfer three to four orders under the switch's. At that level they differ by up to
a factor of ten, which does not bear on the row's limit of 0.1.

Residual quad current. The quad's whole current (both outputs) is folded onto one LO period in
each mixer, and residual_quad_current is its mean over the commutation windows (0.3 rad each
side of a crossing) in this mixer over the same mean in the reference. The bleeder's job, as
the design budgets it, is a pulse of at least 0.8 of the transconductor's current over the
window, so the row crossing_current holds this figure to 0.2 at every corner. With the
bleeder couplers on the quad's LO bias net (tests/faults/bleeder_on_quad_bias.patch) the
bleeder stays off and the figure approaches 1.

Compression (printed, no row). Each phase's DC sweep gives the quad current :math:`i(\theta, v)` against the
differential gate offset :math:`v`. A gate sine of amplitude :math:`A` gives the IF current

.. math:: I(A) = 2 \, \Big| c_1\Big[ \tfrac{1}{2\pi} \textstyle\int i(\cdot, A\cos\phi) \, e^{-j\phi} \, d\phi \Big] \Big|

and the compression is :math:`20\log_{10}` of :math:`I/A` at -40 dBm over :math:`I/A` at -18 dBm,
with :math:`A` the source's peak voltage times the mean gate-to-source ratio from .ac.

Offset. Each input-side MOS group's threshold moves the quad current by its transfer per gate
volt (the transient's :math:`T_g`, or else :math:`c_0` of :math:`g_m H_g` at 10 kHz). With the
kit's threshold mismatch :math:`\sigma_{V_T} = A_{V_T}/\sqrt{WL}` per finger, the 3 sigma offset
is :math:`3 |Z_T(10\,\mathrm{kHz})| \sqrt{\sum_g (T_g \sigma_g)^2}`. Current-factor, resistor and
output-side mismatch are left out, so this is a lower estimate; the offset row is held on the
schematic's mismatch run instead.

Agreement: gain_error_db is :math:`20\log_{10} G` less the gain of the 130 ns transient at
the same LO level.

What the model leaves out
-------------------------

- The quad's output admittance at IF is not in :math:`Z_T`, because the quad's drains are held.
  The agreement with the transient (under 0.3 dB at LO 0 dBm at every corner, CI 98990d3)
  bounds what this costs the gain at 0 dBm. Away from 0 dBm the frozen-phase conversion departs
  from the transistors (on the extracted core at typical 3.1 dB high at +6 dBm and 1.6 dB high at
  -4 dBm, doc/sweeps/model_lo_power.rst), so the LO sweep keeps the model's figures only where
  its gain agrees within 1 dB.
- Compression from the static sweep is not converged on the phase grid and misses the input
  side's dynamic compression: it reads 0.05 dB at typical against the transistors' 0.25 dB at
  fast_hot (CI 98990d3) and 0.15 dB at typical (benches/mixer_tran.py on the schematic,
  doc/design_review.rst, case M1). It gates nothing, and the compression row is held on the extracted transistors. For
  the same reason the model gives no IIP3, which is taken from two-tone transients of the
  transistors instead (make two-tone, doc/sweeps/iip3.rst).
- A band's transfer is taken at :math:`k f_{LO}`, not at :math:`k f_{LO} \pm f_{IF}`.
- Noise of the reference block reaches IF both through the quad and through the follower sinks,
  and the two paths are added in power.
- The IF load's 1 kohm adds its own noise at the corner's temperature, which makes NF slightly
  pessimistic.
- IIP2 is not modelled. A matched netlist has no even-order product at IF, and the model has no
  mismatch sample for one.
- Flicker noise reaches IF only through the matched netlist's own asymmetry between phases.
  Mismatch would leak some transconductor and bleeder flicker too, which no run here shows.

Figures
-------

The model's figures on the extracted core, from ``signoff sim signoff/allquiet.toml model
--corner X`` at commit b0e809c (run folders build/after/model_X). Both cuts are under 6 dB at
every corner, so the rule prints them although the reference's transconductor falls under
Vdsat + 50 mV at typical and fast_hot. They are upper bounds.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - conversion gain, model (dB)
     - 9.27
     - 8.15
     - 10.36
   * - conversion gain, 130 ns transient (dB)
     - 9.17
     - 7.88
     - 10.17
   * - gain_error_db
     - 0.10
     - 0.27
     - 0.19
   * - nf_dsb_db, sources at 290 K
     - 6.40
     - 5.53
     - 7.11
   * - DSB NF, sources at the corner's temperature (dB)
     - 6.44
     - 5.28
     - 7.36
   * - flicker_corner_mhz
     - 0.157
     - 0.193
     - 0.139
   * - switch_noise_cut_db
     - 2.29
     - 0.97
     - 0.77
   * - switch-noise cut, frozen phases alone (dB)
     - 8.53
     - 7.81
     - 9.44
   * - switch transfer, this mixer / reference (uA/mV)
     - 0.60 / 0.85
     - 0.64 / 0.76
     - 0.58 / 0.68
   * - switch_cut_db
     - 3.09
     - 1.50
     - 1.51
   * - bleeder_ratio
     - 0.0011
     - 0.0005
     - 0.0014
   * - residual_quad_current
     - 0.029
     - 0.104
     - 0.012
   * - transconductor Vds - Vdsat, least, this mixer / reference (mV)
     - 174 / -15
     - 123 / 8
     - 225 / -37
   * - quad_gate_ratio_db
     - -0.001
     - -0.027
     - 0.080
   * - offset, 3 sigma, input-side threshold mismatch alone (mV)
     - 4.6
     - 4.4
     - 4.8

With the planted fault tests/faults/bleeder_on_quad_bias.patch applied to a copy of the tree
(``signoff sim signoff/allquiet.toml model --corner typical`` at commit 89890bb with the patch,
extracted core), the bleeder stays off and residual_quad_current reads 0.807 at typical against
0.029 without the fault, so the row crossing_current fails. The same run reads switch_cut_db
0.05 dB, switch_noise_cut_db -0.61 dB and this mixer's transconductor margin -9 mV.

The seeded frozen phases give the same figures as the unseeded ones. We ran ``signoff sim
signoff/allquiet.toml model --corner typical`` on the extracted core at commit b7e147c (each
.ac and .noise solved from the devices' initial limits) and at commit e84755d (seeded, short
save list, devices on vss at ground), with other runs on the machine. Every one of the twenty
printed figures is the same to its four printed decimals (for example NF 6.4037 dB, flicker
corner 0.1566 MHz, switch_noise_cut_db 2.1258 dB, switch_cut_db 2.9658 dB,
residual_quad_current 0.0302, gain_error_db 0.1047 dB). The transfers in the session's files
moved by about 1e-6 of their largest value. The run took 11.4 CPU minutes against 27.3 and
peaked at 254 MB in one session against 2.03 GB. The LO-running transients and the agreement
transient are now most of a corner's time (doc/ci_time.rst).
