* switches bench
.end
