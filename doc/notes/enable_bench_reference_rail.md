# Enable bench read the reference current as supply current

## Failure
The first enable run gave 200 uA of VCC current with EN low and with EN open.
The bench fed each part's 200 uA reference source from the same rail source
whose current was read as the VCC pin current, so the bench's own reference
was counted. The part itself drew well under 1 nA.

## Fix
The three reference sources have a rail source of their own. The disabled
readings now sit at the simulator's gmin floor, where they can take either
sign, so the bench reports their magnitude and lists them under as_printed.
