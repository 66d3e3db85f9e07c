Drawn core: Metal1 area and off-grid straps
===========================================

Symptom
  The first drawing failed drc with M1.d (Metal1 area below 0.09 um²) at the inner diffusion columns of the 0.5 um PMOS stacks, and with off-grid Metal5, Via4, TopVia1 and TopMetal1 at the capacitor straps.

Cause
  The kit's MOS PCell draws a 0.16 um wide Metal1 column over each contact row, which covers only 0.08 um² on a 0.5 um wide device. The strap positions were a quarter of the plate length, taken by integer division in nm, which leaves the 5 nm grid.

Fix
  The layout script adds a 0.29 x 0.32 um Metal1 patch on every column under 0.09 um², and gives every via landing the same size. The strap positions are snapped to the 5 nm grid.
