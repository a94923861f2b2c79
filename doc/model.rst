Real-number model
=================

The model (``model/``, top ``narvo_rx_model``) stands in for the analog macro
``narvo_rx`` with exactly the ports that ``rx_digital`` sees, plus the line from
the bench transmitter. It is event driven in real time. One process walks the
VCO phase and takes a sample every quarter VCO period, in the order D0, E90,
D180, E270, so one data and one edge sample fall in each UI. The VCO frequency
is piecewise constant between events, and the events are the samples, the
starts and ends of pump pulses and the deserialiser's outputs, so the phase is
integrated exactly. ``clk_1g`` is really VCO/4 and ``clk_count`` VCO/16, which
means the logic's counts against ``ref_clk`` see the model's own frequency. Every part reads its
numbers from the parameter file named by ``+params=FILE`` at time 0. The format
of that file and the meaning of each key are fixed in the shared interface
notes, and ``scripts/model_params.py`` writes and reads it.

The model runs in Verilator 5 (``--binary --timing``) and in Icarus Verilog 13.

Line and CTLE (``rxm_line``)
----------------------------

The transmitter EMF is counted in steps of 0.45 V: a line at 0 V differential
is 0, a one +1 and a zero -1. Every change of EMF at time t_k by s_k steps adds s_k times the
measured step response, so the CTLE output at time t is

.. math::

   x(t) = \sum_k s_k\, h(t - t_k - t_{line}), \qquad
   y(t) = V_{off} + x - c\,x^3

with h from ``line_step_v`` (spacing ``line_step_dt_s``, linear interpolation,
the last value held), t_line from ``line_delay_s``, V_off from
``ctle_offset_v`` and c from ``ctle_cubic_per_v2``. A 0 to 1 data transition is
therefore twice the step. Edges older than the table plus 64 UI are folded into
a constant. While ``cal_short`` is high the output is V_off alone.

The step is simulated for 3 ns and then follows the channel's analytic creep,
scaled so that the table ends at the line's own DC level. That level comes
from operating points of the line with the transmitter held at either level,
and the cubic is taken into account when the linear final value is found. A
creep scaled to the slope at the end of the simulated step instead left the
model's idle level 2 to 3 % off the DC level (design notes, Line step pinned
to the DC level).

Slicers (``rxm_slicer``)
------------------------

A slicer decides 1 when y exceeds its threshold

.. math::

   V_{th} = V_{mis} - V_{sys} - V_{trim}[k + 128]

where V_sys is ``slicer_offset_v``, V_mis the bench's mismatch knob for that
slicer and V_trim the measured trim transfer ``trim_threshold_v`` at the signed
code k. The slicer benches give V_sys and V_trim as the inn - inp at which q
flips, hence the minus signs: a positive code lowers the input threshold. The decision is ready ``clk_to_q_s`` after the clock edge, and no pump
pulse starts before that.

Detector and pump (``rxm_pump``)
--------------------------------

At each data sample b the Alexander decision on the previous data bit a and the
edge sample e between them gives late (a != b, e == b), early (a != b, e == a)
or no transition. The decision adds a charge Q to ``ctrl`` from the table of its
kind at index ``track*16 + cp_gain``, a positive charge raising the frequency.
The detector's stale windows put more charge into a transition that follows a
transition, so the characterisation fits the PRBS7 charges for four kinds of
transition (late or early, alone or after a transition) and a decision with
none. A run of transitions that follows more than seven decisions without one,
or that grows longer than seven, is a preamble and takes the tables fitted on
the 1010 stretch, from its first edge on. PRBS7 holds neither, so on the
characterisation's own pattern the pump returns the fitted PRBS7 charges, and
a test feeds it that pattern and checks the mean charge of each kind within
2 %. The detector's breaker holds DN low once one of its halves has seen equal
data with the edge sample apart for 0.17 to 0.46 ns, so from the second such
decision of a half in a row the pump gives UP alone, with the charge of a late
decision alone. Its release, 0.1 to 0.25 ns after a valid state, is not
modelled. The bench knob ``knob_pd_stuck`` makes every decision late (1) or early
(2). ``knob_pump_mismatch`` (m) scales every positive charge by 1 + m/2 and every
negative one by 1 - m/2, so UP runs a fraction m stronger than DN (0.05 in the
logic bench's centre_update case).

Gear timer
----------

``narvo_rx_model`` times ``track`` as the macro's gear timer does
(``rxm_gear``). At each D180 decision it compares that decision with the D0
decision before it. After two such differing cycles in a row, ``track`` rises
at the sampling instant of the D180 decision that completed the start, plus
``gear_at`` half-rate periods at the VCO's running period, plus
``gear_latency_s``. An equal pair among the ``gear_at`` decisions after the
start clears the start and the count, as the transistor timer clears ``run``,
and the timer starts again on the next two differing pairs. That latency comes from the
gear timer bench at the same corner (787 ps at tt, where the timer's own
pipeline is three half-rate cycles). ``preset`` clears the timer and
``track_force`` raises ``track`` at once. ``track`` is an output of the model,
so benches see when the gain changed.

Loop filter and VCO (``rxm_vco``)
---------------------------------

Each charge flows as a rectangular pulse of current Q/UI for one UI. It starts
``loop_delay_s`` after the edge sample of its decision, because that delay is
measured from a data edge placed at the edge sample to the change of VCO phase
slope. The control voltage and C1 follow

.. math::

   V_{ctrl} = V_{C1} + R\,i, \qquad \Delta V_{C1} = Q / C_1

with the charge landing on C1 at the end of its pulse. The control-node
capacitance is not modelled separately because R times it lies inside the
measured loop delay. While ``preset`` is high the pump is off and C1 relaxes to
the centring DAC, :math:`V_{C1} \leftarrow V_{dac} + (V_{C1} - V_{dac})\,e^{-\Delta t/\tau}`
with τ = ``preset_tau_s``. The frequency is

.. math::

   f = \left(f_0 + s_K\,(F_b(V_{ctrl}) - f_0)\right) s_f
       (1 + S_{vdd}\,\delta_{vdd})(1 + S_T\,\Delta T) + f_{off}

where F_b interpolates ``vco_freq_hz`` of band b linearly over ``vco_ctrl_v``
(clamped at the ends), f_0 is 4 GHz, S_vdd and S_T are the supply and
temperature slopes, and s_K, s_f, δ_vdd, ΔT and f_off are the bench knobs
``knob_kvco_scale``, ``knob_vco_scale``, ``knob_vdd_rel``,
``knob_temp_delta_c`` and ``knob_vco_offset_hz``. With ``wake`` low the VCO
stops and ``clk_1g`` and ``clk_count`` stay low.

The characterisation takes each band's shape from stepped runs of the clocking
with its clock loads, and reads the two bands nearest 4 GHz at the ``ctrl`` that
the lane's start leaves on C1, scaled by one start like the lane's near 4 GHz.
The lane starts from zero state with only the static blocks' nodes set, and the
centring DAC then sits 0.5 to 3.6 mV above its operating point for the first
nanoseconds, so the table carries the testbench's start as the lane sees it.
The pump's charges are taken into a held C1 through the loop resistor, so each
pulse moves ``ctrl`` by Icp*R as in the macro, where the pump's replica sets the
UP current.

Deserialiser (``rxm_deser``)
----------------------------

``clk_1g`` rises ``divider_delay_s`` after every fourth D0 sample and falls two
VCO periods later. The word of the four VCO cycles before that D0 appears on
``data`` and ``edges`` 60 ps after ``clk_1g`` rises, with ``data[3:0]`` the D0
and ``data[7:4]`` the D180 decisions, oldest in bit 0.

``clk_count`` rises ``divider_delay_s`` after every sixteenth D0 sample and
falls eight VCO periods later, so it is VCO/16 as the macro's. The macro's
``clk_count`` lags its clk0 edge by more than ``clk_1g`` does (92 ps against
36 ps at tt), which the model leaves out, because the logic counts its edges and
never samples on it.

Observation
-----------

A testbench reads ``d0_time``, ``ctrl_v`` and ``vco_hz``. Every sample updates
``sample_time``, ``sample_kind`` (0 to 3 for D0, E90, D180, E270),
``sample_v`` and ``sample_bit`` and then increments ``sample_count``, so a
bench can wait on ``sample_count``. ``u_line.value_at(t)`` gives the CTLE
output at any time up to the present.

Bench transmitter
-----------------

``narvo_tx_model`` holds a run of zeros, sends a 32-UI 1010 preamble starting
with a one and a PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) payload, then
holds zeros again. With ``idle_zeros`` cleared it idles at 0 V differential
instead, for the idle-line case. A burst starts when the bench changes ``request`` after setting
``first_edge_s`` and ``payload_bits``. Every bit boundary is moved by
:math:`UI\,(\sigma\,n + \tfrac{A}{2}\sin 2\pi f_{SJ} t)` with n Gaussian from a
seeded generator, σ = ``rj_rms_ui`` and A = ``sj_amp_uipp``.

Model bench
-----------

``tb/model_bench.sv`` connects ``rx_digital``, the model and the transmitter,
and ``scripts/model_run.py`` builds it in Verilator, writes the parameter file
into its run folder and runs each mode. Bring-up runs first and its codes go to
the other modes.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Mode
     - What it does
   * - ``bringup``
     - Reset, ``ctrl.start``, then status, codes and the Kvco that the sequencer measured.
   * - ``lock``
     - With ``ctrl.sleep`` set, 57 bursts with start phases from -0.45 to +0.45 UI in 0.05-UI steps at -5, 0 and +5 MHz of residual frequency, no jitter. Each burst is the 1010 preamble pattern for 232 UI, since the lock row is taken on the preamble. The gear shift is the model's gear timer at the logic's ``gear_at``. Lock time runs from the first preamble edge at the slicers (the transmitter edge plus the step's half-way time) until the phase stays within +-0.05 UI of its mean over the last 64 UI, over the samples while data arrives.
   * - ``transfer``
     - One PRBS7 burst at tracking gain with 0.02 UI rms random jitter and 0.05 UIpp of sinusoidal jitter at twelve frequencies from 10 MHz to 2 GHz. Each record is 256 PRBS7 periods long and holds whole SJ periods. The gain is one DFT bin of the detrended phase of the data samples over the input amplitude, and the rms of the four bins on each side gives its noise.
   * - ``tolerance``
     - SJ at 400 MHz with 0.02 UI rms random jitter at tracking gain. The amplitude is bisected to 0.02 UIpp between 0 and 1.28 UIpp, each point counting errors over 4000 bits with a PRBS7 check on the decided data.
   * - ``tolerance_sweep``
     - SJ at 13 frequencies from 10 MHz to 2 GHz, spaced logarithmically, with 0.02 UI rms random jitter. At each frequency the amplitude is bisected to 0.02 UIpp between 0 and a 5.12 UIpp bound, each amplitude on a burst of its own with zero errors in 20000 bits as the pass. ``make jitter`` runs it, not the sign-off.
   * - ``bathtub``
     - The data slicers hand on a read of the line at an offset from the recovered clock (``knob_data_offset_ui``), while the detector and the gear timer keep the clock's own reads. 101 offsets across the UI, each on a burst of its own with 30000 bits and 0.02 UI rms random jitter, errors counted against the sent bits. ``scripts/jitter.py`` fits a Gaussian tail on each side. ``make jitter`` runs it, not the sign-off.
   * - ``phases``
     - Start phases over the whole UI with the data slicers 8 mV off in opposite directions, each burst after a run of zeros, at -5, 0 and +5 MHz. Near half a UI the two data slicers can read the same level on the preamble, so each burst also gives when ``track`` rose, and the worst lock is a figure of its own.
   * - ``zero_idle``
     - The line at 0 V differential before the preamble with the same opposite offsets. The timer starts before the preamble and the detector pumps C1, so the case gives the lock and how far C1 moved the VCO before the first edge. It is a stated limit of a design without signal detect.
   * - ``wander``
     - A PRBS7 payload with 0.02 UI rms random jitter at the transmitter after lock: the recovered clock's phase peak to peak about its mean over the payload.
   * - ``scan``
     - A long PRBS7 burst with self-test on. The model's eye is taken from the CTLE output at the data sampling instants over 1024 UI, and then the logic's margin scan runs. The scan codes become millivolts through the trim table, and each direction takes the data slicer that moved furthest, because the scan stops at the first slicer to see errors.
   * - ``burst``
     - One burst of the preamble and 200 bits of PRBS7 whose first edge leaves the transmitter a given time after ``preset`` falls, written as the sampling phase of each UI (``burst_phase.txt``) for comparison with the transistor lane. Its lock time takes the settled phase over the last whole PRBS7 period (127 UI), as the lane does, because the clock follows the pattern by a few hundredths of a UI. It also gives the time ``track`` rose, which the lane bench prints beside its own.

The peaking formula beside the simulated peaking is
:math:`20\log_{10}(1 + 1/(\omega_{3dB} R C_1))` with
:math:`\omega_{3dB} = R\,K_{vco}\,K_{pd}\,K_{cp}`. Here Kvco is twice the measured Hz/V
(UI per second per volt at half rate), Kpd = 0.5 × 2/(0.02 √(2π)) per UI on PRBS7, and
Kcp is the mean of the late and early charge per decision at tracking gain over one UI.

Results
-------

The figures at tt, ss and ff, and their comparison with the transistor lane,
are in the README's results, from the sign-off run. The made-up nominal set
that ``tests/model_nominal.py`` writes (design numbers, no circuit run) serves
the unit tests only. On it the lock sweep missed 28 UI in eight of 57 bursts
while the sweep still used the PRBS7 payload; see the design notes (Model, Lock
judged on the payload).

Rates from the model are estimates with 0.02 UI rms random jitter on the
transmitter and no other noise.
