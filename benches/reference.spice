* PTAT REFERENCE
* iref comes from its own supply node, so it stays out of the IP's power. Like a
* real source it stops within about 30 mV of its supply, and its pin wiring has
* 100 fF.
vreference reference_supply vss 1.2
breference reference_supply iref i=2n*(temper+273.15)/300.15*(1-exp(-max(v(reference_supply)-v(iref),0)/30m))
creference_pin iref vss 100f
