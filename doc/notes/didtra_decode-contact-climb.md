# Decode nets shorted through a shared contact column

The first drawing of the six-phase decode failed LVS. Magic merged CHARGE_B, its internal series node and settle_b into VDD and into their neighbours, and the layout had 58 nets against 61 in the schematic.

## Cause

Each contact in the row of gates reaches its net's metal1 track on li up its own column, and a column holds a pfet contact and an nfet contact one above the other. Where the two belong to different nets, a contact whose track lies on the far side of the gap runs its li across the other contact. The first track assignment put CHARGE_B's series node, an nfet contact over a VDD contact, on a track over the pfets, and settle_b's nfet contact over the pfet contact of its series node.

## Fix

Nets whose contact shares its column with another net now take tracks on their own side, tracks 0 to 6 over the pfets and 7 to 9 over the nfets. FREEZE's pfet contact sits over a VSS contact at the end of the row, where every low track is taken by a net that leaves on the right edge, so it climbs to a free low track and joins its own track on metal2. The rule is written beside the track table in the decode's script. The decode then matched its schematic, and DRC passed once the metal3 rails kept 1.34 um from the converter's MIM plates.
