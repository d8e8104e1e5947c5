# bias: start-up pull-up current

The first start-up circuit pulled its sense node up through three stacked rvt devices with their gates at pd. The operating point showed 7 uA through that stack while the core ran, about a quarter of the block's own supply current. The pull-up is now a series pair in which the upper device is gated by pd and the lower one by the core gate node, so it is nearly off once the core has started. The sense device then holds the kick node near 30 mV at tt and the stack draws a few hundred nA.
