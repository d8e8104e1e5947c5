# bias: CTAT resistor across the core diode

A first version placed the CTAT resistor across the diode of the beta multiplier, expecting its current (Vgs/R) to add to the PTAT current. The bench showed the opposite, with the output rising faster with temperature as the resistor was made smaller. The resistor takes current away from the diode inside the loop, so the loop raises the ratio that sets the PTAT voltage and the result is more PTAT, not less. The fix is a separate branch in which a wide lvt device, fed by a copy of the PTAT current, holds its gate-source voltage across a second resistor through a follower. That current is mirrored and summed with the PTAT copy at the output diode. The branch device must run deep in weak inversion (16 fins at about 5 uA), because at moderate inversion it sits near its zero-temperature point and the branch current came out flat.
