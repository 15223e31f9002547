abide-hold trim: read at 0.30 V
.end
