dtc placeholder
.end
