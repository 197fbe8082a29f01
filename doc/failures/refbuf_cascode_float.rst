Reference buffer: idle cascode emitter floating up
==================================================

In the first refbuf the switch pair is driven from dvdd inverters and the
complement arrives one inverter delay before the true input. At each rising
reference edge both bases were low for a moment and the tail node fell to
ground. The emitter of the idle cascode had no current to hold it and had
floated up towards vcas, so the switch transistor under it saw 1.75 V from
collector to emitter at the typical corner.

A 60 kOhm bleed from each cascode emitter to vss now keeps about 18 uA in the
idle cascode, so its emitter stays one VBE below vcas. The worst switch
collector-emitter voltage is 1.50 V at the fast corner.
