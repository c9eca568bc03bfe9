# Chained gain deck stops on vrefp after the lone tracking clock

The chained gain deck tracks its 110 mV input for one clock (clock 7) between
the zero cycle and the chain. Run at typical on the extracted OTA and array
(`ngspice` on a copy of the first chained deck behind the typical header,
before it was committed), it stopped at 559.3 ns with "Timestep too small;
timestep = 1.25e-21: trouble with node vrefp". That is 4.3 ns after the
falling clock edge of clock 7, where the strobe that the strobe request of the
last tracking clock asks for ends. Every DAC select is low at that time, so
vrefp sees only its 1 pF pin and the open DAC switches.

The same deck with `.option rshunt=1e12` stopped at the same instant. With the
strobe request left out of clock 7 it ran to the end (164 s of CPU).

## Fix

The deck requests no strobe in clock 7. The strobe only loads the phase
generator in this bench, since the sub-ADC is represented by its
capacitances, so the gain figures lose nothing. The strobe is still requested
at the end of the first tracking and in every H.
