* loop_dm bench
.end
