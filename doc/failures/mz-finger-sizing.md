# Nulling resistor too small for the ADC load

The first MZ fingers (1.0 um and 1.5 um wide) gave Rz·gm2 of 3.2 (operating points of the loop bench, schematic), below the 1 + CL/Cc of about 3.9 that puts the zero on the second pole with the 1 pF ADC load.

Fix: the fingers were narrowed to 0.8 um (MZ1) and 1.2 um (MZ2). Rz·gm2 is now 3.6 to 4.5 in normal mode and 8.6 to 11.1 with MZ2 off in test mode, and the margins rose by about 4 degrees (loop bench, schematic, five corners).
