kind fill
