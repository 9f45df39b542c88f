dco placeholder
.end
