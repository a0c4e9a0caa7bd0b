# rfs_tap_edge: tap slice

## 1. Function

The slice ties the wells of the tapless bit cells: an ntap1 under VDD and a ptap1 under VSS
for the row's height, with NWell and pSD finished as the kit's cells finish them, so it also
ends an array. It stands at both ends of every word and at the tap interval of the template.
The word lines WWL, RWL and RWLB pass through it on their Metal3 tracks and reach no device.

{{function}}

## 2. Pins

The word lines are pins so that the slices on either side abut onto them. VDD and VSS are
the Metal1 rails. The pins are listed below.

{{pins}}

## 3. Size and layout

The slice is one CoreSite row high. Its size is given below.

{{size}}

{{layout}}

## 4. Liberty and sign-off

The Liberty lists the slice as the kit lists its fill cells, with its area, its two rails as
pg_pin groups, no leakage and no other pin; it is marked dont_touch and dont_use. Signoff's
logic and arcs checks have nothing to simulate, so the bench tap_edge_load of
signoff/rfslices.toml stands in for them (the cell's `bench` and `reason`), and its bias
leaves the word lines open. The bench swings each word line across one extracted slice
(benches/tap_edge_load.sp) and prints its charge over the swing as a capacitance. Its rows
tap_edge_wwl_load, tap_edge_rwl_load and tap_edge_rwlb_load hold each line under 0.5 fF at
every corner, so the three taps of a 16x8 word stay inside the 45 fF word line for which
rfs_wl_driver_1 is sized. `signoff run signoff/rfslices.toml` prints the figures at each corner.

## 5. Timing and power

{{timing}}

{{power}}

## 6. SET figures

The slice holds no storage node, so the SET study does not strike it.
