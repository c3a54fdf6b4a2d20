# kohstep production tester
