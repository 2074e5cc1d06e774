* gain bench
.end
