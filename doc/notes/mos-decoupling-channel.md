# MOS decoupling lost its effect at the LO's edges

The decoupling of vloop (a PMOS gate of 80 by 40 µm) and of the buffer rail (100 by 60 µm) was simulated quasi-static, as the kit does with rfmode 0. With the kit's non-quasi-static model (rfmode 1) in a whole-LO run at tt and code 512, vloop dipped 28.4 mV below its mean at a turn-around instead of 9.8 mV, the buffer rail dipped 67 mV at each LO edge instead of 5.8 mV, and the rail's mean fell 16 mV.

Cause: the long channels put about 1 kΩ of channel resistance in series with each capacitor, so the charge of a fast edge came through that resistance. The quasi-static model leaves it out.

Fix: both are cap_cmim, in parts of at most 75 µm a side, with the same 39 and 73 pF. The same run gives a vloop dip of 9.7 mV and a rail dip of 5.8 mV (rail_dip, schematic, tt). The MIM parts also end the PMOS gates' leakage at fast.
