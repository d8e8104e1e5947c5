# Charge pump code steps

The pump code scales the current in three cascaded mirror stages, one per bit (1.12^4, 1.12^2 and 1.12), so every step has the same ratio. With the ideal fin ratios (11/7, 10/8 and 9/8) the steps came out between 1.078 and 1.115 and the span from code 0 to code 7 was 1.94 instead of 2.21. Each stage's legs drive a diode whose voltage rises with the current, so the legs lose drain voltage and deliver less than their fin ratio.

The switched legs were enlarged to 5/7, 2/7 and 1/7 of their base legs, which brought the steps to 1.09 to 1.13 and the span to 2.20 at tt (1.98 at ss, where the steps fall to 1.07 to 1.13). The base legs went from 8 to 7 fins, and the last NMOS leg from 8 to 10 fins to restore 13 uA at code 0.
