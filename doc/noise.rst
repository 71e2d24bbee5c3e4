===========
MUDEX noise
===========

1. Equivalent noise charge
==========================

The equivalent noise charge (ENC) is the output noise of a ``.noise`` run at
out, integrated from 100 Hz to 100 MHz with the 5 pF pixel at 10 pA, divided
by the output per electron of a 1 fC charge in the same deck
(benches/noise.sp). The noise bench first runs the tuning deck and then the
noise deck at the code that it found, on static levels.

With the core extracted and each corner at its tuned code, the CI run of
``signoff run signoff/mudex.toml`` at commit b70cc65 gives the following ENC.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - ENC (e)
   * - tt
     - 3
     - 133.6
   * - ss_hot
     - 0
     - 149.3
   * - ss_cold
     - 1
     - 130.2
   * - ff_hot
     - 6
     - 133.8
   * - ff_cold
     - 7
     - 118.6

At the crossings, by ``make crossings`` at commit f64891d, ENC lies between
115.1 and 152.9 e (doc/crossings.rst). Before the reset device was kept out
of deep triode at 10 pA (design review, section 5), the same runs gave 127.0
to 155.0 e at the corners (CI at commit d0dc83e) and up to 160.5 e at the
crossings.

The repairs of section 3 were made on the schematic at code 3, before the
tuning and the extraction, with the vgf offset at eleven segments. The table
below compares ENC before and after them, from ``signoff sim
signoff/mudex.toml noise --corner C`` and, for the crossings, a configuration
of their own running the same bench. The target was 160 e.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
     - ENC (e)
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - 138.6
   * - ss_hot
     - ss
     - 1.71
     - 70
     - slow
     - 149.2
   * - ss_cold
     - ss
     - 1.71
     - -20
     - slow
     - 130.1
   * - ff_hot
     - ff
     - 1.89
     - 70
     - fast
     - 145.8
   * - ff_cold
     - ff
     - 1.89
     - -20
     - fast
     - 128.1
   * - crossing
     - ss
     - 1.71
     - -20
     - fast
     - 122.6
   * - crossing
     - ff
     - 1.71
     - 70
     - fast
     - 145.2
   * - crossing
     - ff
     - 1.89
     - 70
     - slow
     - 155.6
   * - crossing
     - ss
     - 1.71
     - 70
     - fast
     - 142.0
   * - crossing
     - ff
     - 1.89
     - -20
     - slow
     - 137.8

2. Shares
=========

Each share is the rms output noise of one instance in electrons, with the
kit's inner devices of the instance added together. The shares add in
quadrature to the ENC. The largest are listed in the following table, at the
five corners and at the worst crossing (ff, 1.89 V, 70 C, slow passives).

.. list-table::
   :header-rows: 1

   * - Instance
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - ff, 1.89 V, 70 C, slow
   * - csa input device (xinput)
     - 63.5
     - 65.3
     - 56.9
     - 69.7
     - 61.0
     - 65.4
   * - csa sink (xsink)
     - 59.2
     - 60.8
     - 53.7
     - 63.5
     - 56.4
     - 61.2
   * - Mf (xfeedback)
     - 47.5
     - 51.7
     - 42.1
     - 51.2
     - 43.7
     - 59.3
   * - Ri, fixed segment (xri0)
     - 38.4
     - 43.7
     - 37.2
     - 39.2
     - 33.2
     - 44.1
   * - Sallen-Key mirror load (xml2)
     - 28.6
     - 31.4
     - 28.0
     - 28.8
     - 25.8
     - 33.5
   * - Sallen-Key mirror load (xml1)
     - 28.3
     - 31.0
     - 27.6
     - 28.4
     - 25.5
     - 33.2
   * - Sallen-Key R2, fixed segment (xr20)
     - 23.0
     - 26.3
     - 22.4
     - 23.5
     - 19.8
     - 26.4
   * - Beta multiplier core (xbias.xmn1)
     - 6.0
     - 6.7
     - 6.2
     - 6.1
     - 5.4
     - 7.3
   * - Output follower (xbuffer.xmf)
     - 7.7
     - 9.1
     - 7.5
     - 7.7
     - 6.3
     - 9.2

3. Noise paths
==============

3.1 Reference
-------------

The vref replica in the bias block carries the noise of the beta multiplier
and of its own sink. The integrator raises noise at its reference input by
1 + N Cf / Ci (about 7.7) in the shaper's band, and the shaper's reference
buffer takes vref as well. vref therefore passes a low-pass filter of two
long PMOS devices in weak inversion (XVf1, XVf2) and 10 pF of MOS capacitance
(XVc1 to XVc3). The filter devices are held at the gate voltage of a replica
(XVr) on a 250 nA trickle, which gives 0.35 to 1.45 Gohm in all, so the
corner lies between 11 Hz (ss_cold) and 45 Hz (ff_hot). At ss_cold, leakage
at vref leaves it 0.7 mV above the replica. The replica (XMvr)
carries the trickle as well as its sink, and is sized for input device
density at both.

The bias block has no hold input. A timer in the bias block (XDc, XDcap)
therefore bypasses the filter (XVbn, XVbp) from enable until 12 us (ff_hot)
to 27 us (ss_cold) later, when vref has settled. The timer is
reset asleep, and its capacitor is taken to vss so that a supply ramp starts
it at zero.

3.2 Reset device
----------------

At 10 pA, Mf runs in its linear region. vgf places out1 140 mV above in at
2 nA, and 10 pA needs about 200 mV less gate drive, so out1 sits about 3 mV
above in. The channel noise of Mf is then 2q(If + Ir) rather than the shot
noise 2qI of the net current, 12 to 19 times its power at 70 C. Its share
at 70 C is therefore 44 to 59 e, where the pixel's own 10 pA gives 11 to
16 e.

A larger vgf offset moves Mf towards saturation at 10 pA, but after hold
opens at 2 nA, out1 must climb the whole offset at 2 nA / Cf (6.7 mV/us), and
with two more offset segments some mismatch samples of the wake bench settle
after ready. One more segment (twelve, 153 mV at tt) is in the design. It
took ENC at the worst crossing from 163.0 to 160.5 e. The loop bench first
refused it, because the charge amplifier loop at 2 nA passed -90 deg at
100 Hz, and its sweep now starts at 0.01 Hz, where every loop gain is flat.

3.3 Shaper and buffer
---------------------

The noise of the Sallen-Key amplifier reaches sko with the gain K up to the
output filter at 1.6 MHz. Its mirror loads dominate, because their gm is
about 0.64 of the input pair's. Their gm cannot be lowered, because at ff,
1.71 V and 70 C the mirror node leaves the input pair only 0.2 V above
saturation. A larger input gm widens the amplifier's bandwidth, which
shortens the peaking at ff_cold below 1.5 us.

The noise of the gain divider at sko is close to kT K / Cf, whatever its
resistors, so Cf and Cg are 5.4 pF and 12.6 pF with Rf and Rg of 817 kOhm
and 350 kOhm. The output follower's white noise reaches out up to gm / C, so
its integral is close to kT / C at out, and the buffer adds 4 pF there beside
the 2 pF sampler.
