# EXTBlock (111/0) over the rppd resistors, which Magic leaves out of its GDS
# usage: klayout -zz -rd input=IN.gds -rd output=OUT.gds -r layout/extblock.py

import sys
import pya

layout = pya.Layout()
layout.read(input)
top = layout.top_cell()


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


def um(value):
    return int(round(value / layout.dbu))


# resistor bodies are PolyRes (128/0); their contact heads are the GatPoly touching them
bodies = region(128, 0)
if bodies.is_empty():
    sys.exit("extblock.py: no resistor body (128/0) in %s" % input)
heads = region(5, 0).interacting(bodies)

# 0.18 um around the poly (Rppd.d), gaps under the 0.31 um EXTBlock space closed
block = (bodies + heads).merged().sized(um(0.18)).sized(um(0.16)).sized(-um(0.16))
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(output)
print("extblock.py: %d EXTBlock shapes over %d resistor bodies" % (block.count(), bodies.count()))
