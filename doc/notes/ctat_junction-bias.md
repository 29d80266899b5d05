# ctat_junction bias

The divider draws its current from vbe. With three unit legs (0.3 uA), the lv divider's 30 to 74 nA at 125 C would have taken a tenth of the junction current or more, by estimate. The junction leg is now ten unit legs, 1 uA at tt, which keeps the divider's share near 4.5 % at fast_hot (vztc testbench, schematic) and its effect on VBE under 1.8 mV. One emitter (Nx 1) is kept, because more emitters would lower VBE further below the model's fitted range. VBE is 0.666 V at tt and 27 C. selft stays at 0, because the self-heating network of the model stalls at low current and when cold.
