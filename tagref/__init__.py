# tagref trim and measurement package
