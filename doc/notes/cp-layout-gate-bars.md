# Unused gate contacts on short gates

The first DRC of the drawn pump's core found 69 errors, all of them the metal 1 minimum area rule (met1.6, 0.083 um2). Magic's transistor generator draws a gate contact bar at both ends of every gate. With L 0.15 the bar's metal 1 is 0.29 by 0.23 um (0.067 um2), which is legal only once a wire lands on it. Every L 0.15 device in the pump uses one end of its gate, so the other bar stood alone.

The layout script now pads every gate bar of a device shorter than L 0.5 with metal 1 of 0.32 by 0.285 um. The pad grows away from the diffusion, so it keeps 0.145 um from the source and drain strips. A gate of L 1 or more has a bar of at least 0.22 um2 and needs no pad. With the pads in, Magic's full rules and the kit's KLayout deck found nothing in the cell (`signoff run signoff/pfdcp.toml --only drc,lvs`).
