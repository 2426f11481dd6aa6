test deck without an end
xdut a b mixer
