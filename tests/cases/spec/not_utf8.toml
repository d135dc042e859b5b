kind = "analog"
kit = "skyæ130"
