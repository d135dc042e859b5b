* one resistor, included from the project's root
rpart a 0 1k
