abide-hold trim: read at 0.38 V
.end
