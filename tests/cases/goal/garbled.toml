[[goal
figure = 
