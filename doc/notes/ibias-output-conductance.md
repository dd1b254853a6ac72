# ibias: sink current followed the rail

## Failure
With plain nMOS sinks (W 1 um, L 1 um) mirrored from the core diode, the sink current rose from
12.7 nA to 24.8 nA as the rail went from 0.7 V to 1.95 V at tt. Longer devices did not help: at L 4 um and
L 8 um the sinks still gained about 13% per volt of drain voltage.

## Cause
In weak inversion the kit's nfet_01v8 model keeps an output conductance of about 13%/V that hardly
depends on L. The core saw the same effect through MN2 and the pMOS mirror, so its PTAT drop also rose
with the rail.

## Fix
Each sink and the core mirror output MP2 became a self-cascode pair: a narrow bottom device sets the
current and a wide top device with the same gate takes the drain swing. The pair needs about 0.1 V more
headroom than one device. MN2 as a self-cascode cut the rail dependence further but doubled the gate
load on vn and slowed start-up, so it was left out. The tops were later made smaller (W 2 um on the
sinks, W 4 um L 0.5 um on MP2) to lighten vn and vp for start-up, and MN1 became a self-cascode of the
same build as the sinks. Over 0.8 to 1.95 V at tt the sink current now moves about 22% (18.5 to
22.5 nA), most of it from the core.
