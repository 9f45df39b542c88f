mmd placeholder
.end
