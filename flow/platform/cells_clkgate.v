// No clock gates in the Yarq library yet: Yosys gets an empty map.
