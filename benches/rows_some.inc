.param allrows=0
