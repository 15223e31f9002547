abide-hold trim: search at code +0
.end
