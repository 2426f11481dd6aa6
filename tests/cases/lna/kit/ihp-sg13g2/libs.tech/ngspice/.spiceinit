* stands in for the kit file in the runner tests
