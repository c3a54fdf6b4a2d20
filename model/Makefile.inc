# kohstep behavioural model build
