Tank banks layout
=================

The differential and common-mode banks of circuits/tank_banks.spice are drawn
by layout/tank_banks.py, a klayout.db script that places the kit's PCells
(cmim, nmos, pmos, ptap1, ntap1 and via_stack) and draws the wiring between
them. ``make layout`` runs it on the venv's interpreter, with the klayout
package of requirements.txt, or on $PYTHON_EXE where that is set, and writes
build/gds/tank_banks.gds, a single flat cell named tank_banks. The GDS is
built on every run and is not committed.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - outp, outn
     - TopMetal2
     - lower end of the spine on each side (outp left, outn right)
   * - vss, vdd, vbank
     - Metal4
     - lines along the bottom edge, pin at the left end
   * - b0 to b4
     - Metal2
     - line below each bit's band, pin at the left end

The pins are labelled on their metal in the top cell. The switch nodes
(da0 to da4, db0 to db4, cp0 to cp4, cn0 to cn4) carry text labels on their
Metal5 plates, which are not ports. The extraction names them from the
schematic even without these labels, but a planted layout fault breaks that
match, and then only labelled nets keep their names for the benches' .ic
lines.

Floorplan
---------

The block is drawn mirrored about a vertical axis. The outp side, with the
nodes da and cp, is on the left and the outn side, with db and cn, is on the
right. Each bit has a horizontal band, bit 4 at the bottom next to the supply
lines and bit 0 at the top, with the fixed capacitors above bit 0. From the
axis outward a band contains:

- the differential switch, on the axis,
- the differential units (4.14 um), two to a row at a pitch of 5.5 um,
- a device column with the pull-down, the two keepers, the vdd, vbank and vss
  rails and the common-mode switch,
- the common-mode units (2.08 um), two to a row at a pitch of 3.6 um.

Every row holds the same number of differential and common-mode units, so the
two units of a bit sit side by side in one row on each side. The units of
bits 0 and 1 are larger (4.33 and 4.23 um differential, 2.19 and 2.13 um
common mode), and the pitch of bit 1 grows with them. Each switch node carries
a share of wiring, keeper and pull-down that does not scale with its bit, and
on the small bits this share is a larger part of the node, so their units
lose more of their capacitance when off. With equal units the extracted step
from code 15 to 16 was 0.33 to 0.36 of a mean step above the mean (bench
banks on the drawing of revision 237d419), against 0.25 allowed.

.. list-table:: Bands
   :header-rows: 1

   * - Bit
     - Units per side (each kind)
     - Rows
     - Band height (um)
     - Differential switch
     - Common-mode switch
   * - 4
     - 16
     - 8
     - 44.0
     - 2 x 96 um, 32 fingers each
     - 80 um, 32 fingers
   * - 3
     - 8
     - 4
     - 22.0
     - 2 x 48 um, 16 fingers each
     - 40 um, 16 fingers
   * - 2
     - 4
     - 2
     - 11.0
     - 2 x 24 um, 8 fingers each
     - 20 um, 8 fingers
   * - 1
     - 2
     - 1
     - 8.5
     - 2 x 12 um, 4 fingers each
     - 10 um, 4 fingers
   * - 0
     - 1
     - 1
     - 8.5
     - 2 x 6 um, 2 fingers each
     - 5 um, 2 fingers

The bands are 1.6 um apart, and the b line of each bit runs in that gap on
Metal2 across the whole width. The switches are turned by 90 degrees, so that
their fingers (3 um differential, 2.5 um common mode) run outward from the
axis. Their gates are joined by a poly bar with contacts at both ends and
reach the b line on Metal1. xfp and xfn (2.17 um) sit above bit 0 beside the
vss rails, and xfd (17.20 um) is centred on the axis above them. Both are
centred in the footprints of the 7.23 and 17.66 um mims drawn first, whose
straps and pads are kept. The block is 69.1 um wide, and its area is
9440.1 um2.

Tank nodes
----------

Every mim top plate connects through one TopVia2 to a TopMetal2 strip 2.5 um
wide that runs along its row, and the strips of a side meet a TopMetal2 spine
3 um wide, so the tank current stays on the thickest metal up to the unit.
The top plate of a 2.08 um unit is widened on TopMetal1 to 1.92 um, because
the PCell's plate (1.26 um) cannot enclose a TopVia2 by 0.5 um. Plates of
separate units are not joined on TopMetal1, which keeps TopMetal1 off the mim
edges (MIM.e asks 0.6 um from a mim), and they must be 1.64 um apart (TM1.b).
This sets the differential pitch at 5.5 um, 0.16 um more than the PCell's own
Metal5 outline.

xfd has outp on its top plate. Its bottom plate reaches outn through a
TopVia1 and TopVia2 pad on the right of the cap, and outp's TopMetal2 covers
the cap from the left spine.

Switch nodes
------------

The bottom plates of a bit's units are one Metal5 plate on each side. A
differential plate reaches the switch through Metal2 to Metal5 stacks on a
Metal2 bus beside the switch, and a tongue of the plate reaches the drains of
its pull-down and keeper. A common-mode plate reaches its switch bus and its
keeper in the same way.

The differential switch of each bit is drawn as two devices of half the width
with source and drain exchanged, so da and db are each on the same number of
diffusion strips. LVS merges the two halves into the schematic's device.
Each strip is picked up by Via1 only on the half that faces its own bus, so
the Metal2 of da and db never runs side by side over the fingers. The
coupling that is left across the switch is mostly that of the PCell's Metal1
strips.

Supplies and substrate
----------------------

vss, vbank and vdd run as Metal3 rails in each device column, and vss also
runs along the axis over the differential switches. The rails are joined by
the Metal4 lines at the bottom edge. Every nmos group has a ptap1 tied to vss
beside it, and vss is the only net that ties the substrate. Each keeper's
NWell is tied to vdd by its own ntap1 (1 um wide, NBL.a), which is placed at
least 1 um from the pull-down's N+ Activ (NBL.e).

Matching
--------

Both sides are the same drawing, mirrored. Only the differential switches and
xfd cross the axis. The switch nodes of the two sides match within 0.05 fF in
the extraction below. The tank nodes differ by 3.1 fF, almost all to vss,
because xfd's bottom plate and its pad are on outn.

Verification
------------

The figures below come from ``signoff run signoff/tank_banks.toml`` and
``signoff extract -D banks_netlist= signoff/tank_banks.toml tank_banks`` on
the layout of revision 8b9e360 (extracted layout, capacitance only).

.. list-table:: Sign-off of the drawn block
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (density and antenna rules not run)
   * - lvs
     - 172 devices and 10 ports match circuits/tank_banks.spice
   * - pex
     - 544.2 fF of wiring capacitance
   * - area
     - 9440.1 um2 (tank_banks.area_um2)
   * - spec
     - bank_steps met at typ, slow and fast (table below)
   * - faults
     - layout_keeper_drain_open caught by lvs (revision e056dab, below)

The extracted netlist keeps the schematic's net names, so a deck can set the
switch nodes by name (for example ``.ic v(xbanks.da0)``).

Extracted capacitance
---------------------

Each value is the sum of every capacitor on the net in
build/extracted/tank_banks.spice (Magic's netlist). The schematic has no wiring capacitance, so
its value is 0 fF on every net. The device capacitances of the mims and
transistors are in their models and are not counted here.

.. list-table:: Wiring capacitance per net (fF)
   :header-rows: 1

   * - Net
     - Extracted
     - Of which to vss
     - Net
     - Extracted
     - Of which to vss
   * - outp
     - 57.93
     - 17.30
     - outn
     - 61.04
     - 20.41
   * - da0
     - 5.85
     - 2.31
     - db0
     - 5.80
     - 2.35
   * - da1
     - 8.69
     - 2.39
     - db1
     - 8.65
     - 2.42
   * - da2
     - 15.20
     - 3.44
     - db2
     - 15.15
     - 3.44
   * - da3
     - 27.54
     - 5.81
     - db3
     - 27.49
     - 5.79
   * - da4
     - 52.08
     - 10.73
     - db4
     - 52.03
     - 10.75
   * - cp0
     - 3.48
     - 2.23
     - cn0
     - 3.48
     - 2.23
   * - cp1
     - 5.18
     - 2.99
     - cn1
     - 5.18
     - 2.99
   * - cp2
     - 8.58
     - 4.88
     - cn2
     - 8.58
     - 4.88
   * - cp3
     - 15.28
     - 8.94
     - cn3
     - 15.28
     - 8.94
   * - cp4
     - 28.30
     - 17.25
     - cn4
     - 28.30
     - 17.25

Of a differential node's total, the coupling across its own switch (da to db)
is 1.66, 3.16, 6.20, 12.28 and 24.49 fF for bits 0 to 4, which is nearly
binary. outp and outn couple by 6.65 fF outside xfd.

Simulated netlist
-----------------

Magic extracts every gate stripe as a device, 278 transistors in all, which
made an oscillator deck over three times slower than on the schematic (14.6
against 4.5 s of analysis for 5 ns of the oscillator assembly at typical). ``make layout`` therefore writes
build/extracted/tank_banks.reduced.spice with layout/reduce_extracted.py,
which writes the fingers that share their nodes and every parameter as one
instance with the kit device's multiplier m, 62 instances in all, and passes
every capacitor and mim unchanged. Both configurations simulate this netlist
through their ``extracted`` key. It gives the banks bench's figures of Magic's
netlist to every printed digit and runs the 5 ns deck in 3.9 s. Merging the
fingers into one device is not equivalent. With ng fingers the model moves
the off capacitance of a two-finger switch by 16%, and as one wide finger it
moves the on conductance of 64 fingers by 23%.

Bank steps
----------

Bench banks drives outp and outn of the block alone in antiphase at 5 GHz
(ac analysis, tank nodes at vdd, vbank from a source at the bias block's
level through its output resistance and decoupling) for each of the 32 codes,
and in phase at 10 GHz for the common-mode capacitance of each side. The
figures below come from ``signoff run signoff/tank_banks.toml`` (extracted)
and ``signoff sim signoff/tank_banks.toml banks --schematic`` at revision
8b9e360.

.. list-table:: Bank figures (row bank_steps: step_dnl_lsb at most 0.25)
   :header-rows: 1

   * - Figure
     - typ schematic
     - typ extracted
     - slow extracted
     - fast extracted
   * - step_dnl_lsb
     - 0.164
     - 0.118
     - 0.120
     - 0.126
   * - mean step (fF)
     - 13.07
     - 11.58
     - 12.96
     - 10.20
   * - C_dm at code 0 / 31 (fF)
     - 562.3 / 967.4
     - 641.3 / 1000.3
     - 693.2 / 1094.9
     - 589.3 / 905.4
   * - cm_step_dnl_lsb
     - 0.127
     - 0.164
     - 0.134
     - 0.196
   * - common-mode mean step (fF)
     - 8.31
     - 6.70
     - 7.22
     - 6.17
   * - C_cm a side at code 0 / 31 (fF)
     - 231.5 / 489.2
     - 324.9 / 532.6
     - 337.7 / 561.4
     - 312.3 / 503.5

The drawn wiring adds about 60 fF between the tank nodes and 70 fF on each
side at code 14, and it loads the off switch nodes, so the mean step falls by
11% and the common-mode step by 19% against the schematic. The fixed mims
were trimmed on the extracted banks (xfd from 17.66 to 17.20 um, xfp and xfn
from 7.23 to 2.17 um), so that the extracted banks at typical give the
capacitance of the schematic banks before the trim at code 14 (802.8 fF
against 803.4 fF differential, 418.3 against 418.6 fF common mode), which
keeps 5.000 GHz at code 14 and the common-mode tank on twice the carrier
there.

Planted fault
-------------

The planted fault, tests/faults/layout_keeper_drain_open.patch, deletes the
Metal1 to Metal5 stack from keeper(), the slip of a via left out while the
keeper is edited. The drain strip of every keeper, and of the pull-down that
shares it, then stops short of its switch-node plate, and each of the 20
switch nodes splits in two.

In ``signoff run signoff/tank_banks.toml`` on a clean clone of revision
e056dab (PYTHON_EXE and PDK unset), the fault was caught by lvs, which read
50 nets in the layout against 30 in the schematic. A switch node of the
schematic holds a bottom plate, the switch, the pull-down and the keeper
(da0: one cap_cmim, two nmos and one pmos), while in the layout the plate
and the switch are one net (da4: one cap_cmim and one nmos) and the drains
another. The same patch applied to a copy and run whole gave no
DRC violation, since the open drain strip breaks no rule. ``make layout``
stopped there at the extraction, which fails on the same mismatch, so
bank_steps cannot be simulated on the faulty layout.

In that fault run the build log shows the script run on $PYTHON_EXE
(/opt/eda/bin/python3), which the fault's build found set although the caller
had unset it.
