# Energy test with an idle supply

The first test of the strobe supplies' weight of one eighth gave the receiver supplies no current, and `lane_energy` failed. `energy_per_bit` refuses an energy that is not positive, which is how it catches a current of the wrong sign, so a supply that delivers nothing over the window also stops the lane bench. Every supply draws current on transistors, so the check stays as it is. The test now gives each supply a current and moves only the larger one between the data and strobe supplies.
