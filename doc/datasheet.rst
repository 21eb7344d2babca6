fogquadsdm datasheet
====================

fogquadsdm is a second-order quadrature band-pass switched-capacitor
delta-sigma modulator for the low-IF receiver of a wireless microcontroller,
on IHP SG13G2. It samples differential I and Q inputs at 16 MHz and converts
the complex band from 3.5 to 4.5 MHz (centred at +fs/4) into two 3-bit codes
a clock. Both noise-transfer zeros sit at +4 MHz and none at -4 MHz, so the
image band is left to the receiver's filter. The two 7-element feedback DACs
are rotated so that their element mismatch is shaped by 1 - j z^-1, and they
swap between I and Q every clock. The DAC1/DAC2 gain mismatch that the swap
turns into an image at fs/2 - fin is removed by a 6-bit trim on DAC2, whose
code is found once by a sign-sign LMS search.

Every figure below names the run that made it and whether it comes from the
behavioural model, the schematic or the extracted layout of the drawn core.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VREF
     - input
     - 0.6 V reference, full scale and the OTA output common mode
   * - CLK
     - input
     - 16 MHz, 50% duty
   * - EN
     - input
     - high to run; low resets the logic, discharges the integrators and stops the bias
   * - INIP, ININ, INQP, INQN
     - input
     - differential I and Q, common mode 0.6 V, from 500 ohm each; 0 dBFS is a complex
       tone of 0.6 V differential peak on each of I and Q
   * - TRIM[5:0]
     - input
     - DAC2 gain trim, TRIM[5] the sign (set for a negative code), TRIM[4:0] the magnitude
   * - DOUTI[2:0], DOUTQ[2:0]
     - output
     - number of comparators above threshold in each path (0 to 7), the DAC level
       (2k - 7)/7 of full scale

Timing
------

All phases are made on chip from CLK. Times are from the CLK edge named and hold at
every corner.

.. list-table::
   :header-rows: 1

   * - event
     - time
     - note
   * - input sampled, comparators decide
     - CLK falling
     - P1E falls with CLK
   * - comparator decision
     - within 2 ns of CLK falling
     - row ``comparator_decision``, 0.69 to 1.91 ns (schematic)
   * - DAC selects settled
     - before P2 rises, CLK falling + 8.5 ns
     - routed logic 1.87 to 4.41 ns after the decision
   * - charge transfer (P2)
     - CLK falling + 8.5 ns to CLK rising + 7.5 ns
     - settles to 0.2% within 28 ns
   * - DOUTI, DOUTQ update
     - CLK rising + 8 ns (P1 rising)
     - the decision of the previous CLK falling edge
   * - EN to first valid code
     - 24 clocks
     - the bias and references start in under 1 us, and the first 24 codes are
       discarded in every bench

Performance
-----------

The table holds every row of the specification. Model figures are from hand
runs of the ``model`` bench (five fixed mismatch samples at each corner, the
drawn core extracted), transistor figures from hand runs of the ``modulator``
bench and the block benches with the extracted core, on the files of the
commit that added this page, and the flow figures from ``make flow``. The
quantizer figures, which the comparator's neutralizing caps change, are
from the clean-clone CI run of commit 29cc7f8. The trim, DAC matching and
whole-modulator figures, which the trim's 1.19 um unit capacitors and the
whole-modulator bench's 12 fC charge floor change, are from hand runs of
``signoff sim`` on commit 5d33f90, and the model figures, whose comparator
searches commit 7e70383 moved to trapezoidal integration, from hand runs on
that commit.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
     - from
   * - SNDR after trim, -6 dBFS, 1 MHz band, 8192 clocks, with unit and
       comparator mismatch
     - 58.2 to 59.0 dB (tt), 58.6 to 59.7 dB (slow), 57.4 to 58.2 dB (fast)
     - at least 57 dB (stretch 60 dB, missed)
     - model
   * - image rejection after trim
     - 79.0 to 92.9 dB (tt), 79.5 to 91.2 dB (slow), 77.0 to 92.7 dB (fast)
     - at least 55 dB (stretch 70 dB, met)
     - model
   * - whole modulator, 256 clocks, -6 dBFS: SNDR
     - 58.3 dB (tt), 54.1 dB (slow), 54.7 dB (fast)
     - 50 dB at tt, 46 dB at every corner
     - transistors, extracted core
   * - whole modulator: quantizer overloads
     - 0 at every corner
     - 0
     - transistors, extracted core
   * - fundamental against the model at the same corner
     - 0.03 dB (tt), 0.04 dB (slow), 0.14 dB (fast)
     - at most 0.5 dB
     - transistors and model
   * - loaded OTA DC gain, phase margin, CMFB phase margin
     - 52.1 dB, 71.0 deg, 96.7 deg (worst of every corner and -40 to 85 C)
     - 50 dB, 60 deg, 45 deg
     - extracted core (stage 2 schematic)
   * - first integrator settling to 0.2%
     - 12.3 to 22.8 ns
     - at most 28 ns
     - extracted core
   * - DAC1/DAC2 gain mismatch after trim, 30 samples
     - 0.019% worst
     - at most 0.1%
     - schematic
   * - trim step and shorter reach, read through the first integrator
     - 0.0358 to 0.0378%, at least 1.042% (slow, 85 C)
     - under 0.04%, at least 1%
     - extracted core
   * - power at tt, 1.2 V, 27 C, every pin
     - 2.77 mW (0.44 mW of it from VREF)
     - at most 7 mW
     - transistors, extracted core
   * - bias start-up
     - 0.10 to 0.15 us
     - at most 5 us
     - schematic
   * - routed rotation logic: setup and hold slack with a 5% derate,
       violations
     - 1.81 and 0.29 ns (slow library), 4.37 and 0.12 ns (fast library), 0
     - at least 0, 0
     - routed layout

The first whole-modulator figures come from 256 clocks, where an ideal loop
reads 54.7 to 64 dB over tone phases, so they are held to lower limits than
the model's 8192-clock records.

.. image:: model_spectrum.png

.. image:: model_sndr_level.png

The plots above and the trim plot below come from the model with the block
parameters of the tt mismatch sample 2 (``doc/model_parameters_tt.json``,
written by the model bench), drawn by ``make model-plots``.

Error budget
------------

The model prints its error breakdown beside the ideal loop's SNDR. At tt
with nominal devices, relative to the tone (model bench, clean-clone CI run
of commit 29cc7f8):

.. list-table::
   :header-rows: 1

   * - error
     - in band
   * - quantization (ideal loop, bin 2081, phase zero)
     - -59.3 dB
   * - noise: kT/C of every branch plus the OTA and switches in the transfer
       phase and the OTA held in P1 (estimates from ``.noise``)
     - -66.2 dB (-64.3 to -65.1 dB at fast)
   * - element mismatch after 1 - j z^-1 shaping
     - -102.5 dB
   * - image after trim
     - -89.0 dB
   * - third harmonic of the sampled input
     - -119.2 dB
   * - comparator trip point errors, finite gain and settling
     - within the run-to-run scatter of the quantization noise (trip points
       -78.8 dB at fast)

Trim
----

The DAC swap turns a gain mismatch e between DAC1 and DAC2 into an image of
relative level e/2 at fs/2 - fin. TRIM[5:0] adds a code-proportional charge
to DAC2: a positive code (TRIM[5] low) raises its gain. Each unit capacitor
Cm of the trim is a 1.19 um square MIM. Read through the first I integrator
(``trimread`` bench, extracted core, each gain as code 7 less code 0 in one
P2 from the discharged integrator), which is what the loop receives, the
steps at zero and at the carries into bit 4 are 0.0358 to 0.0378%, and the
shorter (positive) reach is 1.042% at slow, 85 C and 1.066 to 1.138% at the
other corners and temperatures: the OTA's gain falls at the end of the
reading's output swing, where the trim's charge arrives, and costs the reach
most at slow and hot. Into an ideal virtual ground (``dacmatch`` bench) the
steps are 0.0376 to 0.0378% and the reach at least 1.166% at every corner
and temperature (hand runs of ``signoff sim`` on commit 5d33f90).

The code is found once by a sign-sign LMS search, run offline on the output
codes with a tone applied. The sign of e is read blindly from the output
y = I + jQ as the sign of Re(sum of (-1)^n y(n)^2) over the band, and the
search moves the code one step against it every 2048 clocks, for 48 steps
from code 0, keeping the code that the last 16 steps dither around. The
tone's offset from fs/4 must make a whole number of cycles in each block, so
that the tone's own square cancels in the sum: the model uses 4.0703 MHz
(521/2048 of fs, 9 cycles a block) at -6 dBFS. Otherwise that square leaves a
bias as large as the term of a 1% mismatch. In hand runs of the model on
commit 7138c72 (the tt mismatch sample 2 parameters of the plots, DAC2 1%
high), a continuous 4.0637 MHz tone stopped the search at code -12, with
51.6 dB image rejection after it, and the measured record's 4.0645 MHz (bin
2081 of 8192, 8.25 cycles a block), restarted at phase zero each block, at
-29 (69.2 dB), against -27 (89.6 dB) with 4.0703 MHz. The sum is taken on
the band alone: y is shifted by -fs/4 (multiplied by (-j)^n) and summed over
8 clocks twice before it is squared. n = 0 is the
first DOUT word after EN rises, the one decided with SWAP low. EN passes two
flops clocked by P1, so DOUTI and DOUTQ take that word at the third P1 rising
edge after EN: 8 ns after the third CLK rising edge when EN rises while CLK
is low. EN must rise clear of a P1 rising edge for that count to hold, and
dropping an even number of words keeps it. Counted from the other parity, the
search runs to the wrong end of the trim: +31 in the same model runs, with
39.9 dB image rejection.

On the model the search gives code 0 (TRIM[5:0] = 000000) for nominal devices at
every corner, and -1 to +2 over the fifteen mismatch samples (model bench,
hand runs on commit 7e70383). The model's tests put DAC2 1% high and 1% low
and require the search to end within 1.25 codes of the code that cancels
it.

.. image:: model_image_trim.png

Comparator offset
-----------------

The comparator offset is not trimmed. It is held as a sigma at the
comparator's input, in LSB there, over fixed-seed mismatch samples (schematic,
from the adder's sum nodes at the bias block's VCMC, hand runs of the
comparator bench on commit 46fda4d with its 1 fC charge floor):

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - sigma
     - limit
   * - tt
     - 30
     - 0.0358 LSB
     - 0.0455 LSB (1/22)
   * - slow
     - 10
     - 0.0245 LSB
     - 0.0455 LSB
   * - fast
     - 10
     - 0.0361 LSB
     - 0.0455 LSB

Quantizer trip points
---------------------

Each comparator decides where its adder puts the sum of its plates through
zero, so its trip point at the quantizer input is (2j - 8)/7 of full scale
plus its offset and the pull of the other six comparators, which share the
adder's plates while they evaluate. The ``quantizer`` bench (both adders with
their fourteen comparators, the clock generator and the bias, a static input
searched for each comparator in turn) gives, schematic, nominal devices:

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 85 C
   * - tt: largest distance, scale
     - 0.098 LSB, 1.037
     - 0.127 LSB, 1.042
     - 0.136 LSB, 1.044
   * - slow
     - 0.351 LSB, 0.897
     - 0.098 LSB, 0.966
     - 0.052 LSB, 0.983
   * - fast
     - 0.239 LSB, 1.075
     - 0.239 LSB, 1.075
     - 0.239 LSB, 1.075

The project's row holds every trip point within 0.1 LSB and is unmet, out of
reach after three recorded attempts (design notes, "Quantizer trip points
1.26 times the thresholds"). The model takes every comparator's trip point
from this circuit with each sample's mismatch, I and Q apart, so its SNDR
rows above include them: at fast the five samples' trip points lie 0.186 to
0.228 LSB rms from their thresholds, and the model still reads 57.7 to
58.5 dB.

Drawn core
----------

.. image:: integrator_core.png

The I-path first integrator (the stage-1 OTA with both DAC unit arrays) is drawn
and extracted (``layout/integrator_core.py``, 323.7 x 85.9 um). DRC is clean in
the kit's KLayout deck and LVS matches in Magic and Netgen. Everything else is
schematic with estimated wire loads.
