// No latches in the Yarq library yet: Yosys gets an empty map.
