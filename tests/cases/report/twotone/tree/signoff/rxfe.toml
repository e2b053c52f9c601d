# rows of the project
