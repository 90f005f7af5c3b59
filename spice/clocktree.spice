* ==============================================================================
* clocktree.spice  converter clock-tree load model
* ==============================================================================

.subckt clocktree in vss
Rtree in tree 60
Ctree tree vss 120f
.ends clocktree
