# Follower over its current budget

The branch currents, first measured for the datasheet (`make currents`, extracted, code 3, test mode off), showed the follower drawing 2.58 mA at tt against the 2.5 mA that the specification gives the buffer. The cascode (2.00 mA) and the rest (0.39 mA) were within theirs.

## Cause
M4 mirrors one replica finger 1:40. On the extracted core each M4 finger carries 64 uA at tt, not the 62 uA of the first cut's estimate, and forty fingers make 2.58 mA. The 2.5 mA was set on the first cut's schematic, and no row bounds the branch currents, so the overrun stayed unseen until they were measured.

## Fix
M4 went to 38 fingers (95 um), in the schematic and the layout, so the sink mirrors 1:38. The same run gives 2.45 mA at tt, with DRC and LVS still clean (`signoff run signoff/isalna_core.toml`).

When M4 was redrawn in four wide fingers it no longer mirrored its replica by width, and it went to 72 um for 2.40 mA at tt (doc/notes/mirror-finger-width.md).
