buf placeholder
.end
