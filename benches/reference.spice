* PTAT REFERENCE
* iref comes from its own supply node, so it stays out of the IP's power. Like a
* real source it stops within about 30 mV of its supply, and its pin wiring has
* 100 fF.
* The iref loss bench cuts it through vreference_enable.
vreference reference_supply vss 1.2
vreference_enable reference_enable vss pwl(0 1 1 1)
breference reference_supply iref
+ i=2n*(temper+273.15)/300.15*v(reference_enable)*(1-exp(-max(v(reference_supply)-v(iref),0)/30m))
creference_pin iref vss 100f
