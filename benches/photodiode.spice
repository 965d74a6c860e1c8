* Bench photodiode with its junction

* The junction is fitted to an open-circuit voltage of 0.35 V at 5 uA and 25 C, and follows the
* usual temperature law, so forward bias costs charge and dark current grows when hot.
* Set area to 1e-9 for the specification's photodiode, which has no junction.
.subckt photodiode anode cathode rshunt=1g area=1
Cpd anode cathode 5p
Rshunt anode cathode {rshunt}
Djunction anode cathode photodiode_junction area={area}
.model photodiode_junction d is=6.07p n=1 eg=1.12 xti=3 tnom=25
.ends
