tdc placeholder
.end
